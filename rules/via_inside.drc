if [$input, $top_cell, $report].any? { |value| value.to_s.empty? }
  raise "via_inside.drc needs -rd input=GDS -rd top_cell=CELL -rd report=LYRDB"
end

source($input, $top_cell)
report("Each via wholly inside the metals of its enclosure rules", $report)

# The kit's deck checks V1.c to TV2.d with KLayout's enclosed check, which measures only the via edges
# that lie inside the metal: a via that reaches past the metal's end, or lies wholly outside it, gives
# no marker there. This deck marks each part of a via that lies outside the metal its rule names; the
# kit's deck still judges the enclosure of the vias that lie inside.

# LAYERS
layers = {
  "Metal1" => input(8, 0),
  "Metal2" => input(10, 0),
  "Metal3" => input(30, 0),
  "Metal4" => input(50, 0),
  "Metal5" => input(67, 0),
  "TopMetal1" => input(126, 0),
  "TopMetal2" => input(134, 0),
  "Via1" => input(19, 0),
  "Via2" => input(29, 0),
  "Via3" => input(49, 0),
  "Via4" => input(66, 0),
  "TopVia1" => input(125, 0),
  "TopVia2" => input(133, 0),
}

# RULES
# rule, via, enclosing metal (SG13G2 Layout Rules, sections 5.19 to 5.24)
rules = [
  ["V1.c", "Via1", "Metal1"],
  ["V2.c", "Via2", "Metal2"],
  ["V3.c", "Via3", "Metal3"],
  ["V4.c", "Via4", "Metal4"],
  ["TV1.c", "TopVia1", "Metal5"],
  ["TV1.d", "TopVia1", "TopMetal1"],
  ["TV2.c", "TopVia2", "TopMetal1"],
  ["TV2.d", "TopVia2", "TopMetal2"],
]

# CHECKS
rules.each do |rule, via, metal|
  layers[via].not(layers[metal]).output(rule, "part of a #{via} outside #{metal}")
end
