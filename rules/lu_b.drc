REACH = 20.0  # um

if [$input, $top_cell, $report].any? { |value| value.to_s.empty? }
  raise "lu_b.drc needs -rd input=GDS -rd top_cell=CELL -rd report=LYRDB"
end

source($input, $top_cell)
report("LU.b: N+ active outside NWell within 20 um of a substrate tie", $report)

# LAYERS
activ = input(1, 0)
cont = input(6, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)

# N+ AND SUBSTRATE TIES
# A P+ island without a contact ties nothing, so only contacted ones count.
nplus = activ.not(psd).not(nsd_block).not(nwell)
ties = activ.and(psd).not(nwell).interacting(cont)

# REACH OF THE TIES
# The disk is a 256-gon inside the circle, so the reach falls short by at most 2 nm and errs on the strict side.
disk = RBA::DPolygon.ellipse(RBA::DBox.new(-REACH, -REACH, REACH, REACH), 256).to_itype(dbu)
reach = DRC::DRCLayer.new(self, ties.data.merged.minkowski_sum(disk))

nplus.not(reach).output("LU.b", "part of an N+ active area outside NWell more than #{REACH} um from a contacted ptap")
