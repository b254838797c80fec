if [$input, $top_cell, $report].any? { |value| value.to_s.empty? }
  raise "wide_space.drc needs -rd input=GDS -rd top_cell=CELL -rd report=LYRDB"
end

source($input, $top_cell)
report("Space beside wide lines on Metal1 to Metal5 and TopMetal2", $report)

# LAYERS
metals = {
  "M1" => input(8, 0),
  "M2" => input(10, 0),
  "M3" => input(30, 0),
  "M4" => input(50, 0),
  "M5" => input(67, 0),
  "TM2" => input(134, 0),
}

# RULES
# TopMetal1 is left out because the kit's deck has no wide-line rule for it (only TM1.a and TM1.b).
rules = [
  # rule, layer, line wider than, parallel run above, least space (um)
  ["M1.e", "M1", 0.3, 1.0, 0.22],
  ["M1.f", "M1", 10.0, 10.0, 0.6],
]
(2..5).each do |index|
  rules << ["M#{index}.e", "M#{index}", 0.39, 1.0, 0.24]
  rules << ["M#{index}.f", "M#{index}", 10.0, 10.0, 0.6]
end
rules << ["TM2.bR", "TM2", 5.0, 50.0, 5.0]

# CHECKS
rules.each do |rule, name, width, run, space|
  metal = metals[name]
  outline = metal.edges

  # wide parts, by an opening of half the width
  wide = metal.sized(-width / 2).sized(width / 2)

  # The sides of the wide parts are measured against the whole outline, so that the run along a neighbour
  # that is itself partly wide is not cut into pieces.
  sides = wide.edges.and(outline)
  gaps = sides.separation(outline, space, projection, projection_limits(run + dbu, nil))  # run strictly above the limit

  # one marker for each gap, since two wide lines facing each other give a pair from each side
  gaps.polygons.merged.output(rule, "space under #{space} um beside a line wider than #{width} um over a run above #{run} um")
end
