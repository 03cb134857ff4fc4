# ------------------------------------------------------------------
# gates.drc : straight gates with full poly end caps
# ------------------------------------------------------------------

# ---- run variables -----------------------------------------------

{ "input" => $input, "topcell" => $topcell, "report" => $report, "gat_c" => $gat_c }.each do |name, value|
  (value.nil? || value.empty?) && raise("gates.drc needs -rd #{name}=...")
end

gat_c = Float($gat_c)
gat_c > 0 || raise("gates.drc: gat_c must be positive, got #{$gat_c}")

source($input, $topcell)
report("gate shapes of #{$topcell}", $report)
flat
verbose(false)

# ---- layers ------------------------------------------------------

activ   = input(1, 0)
gatpoly = input(5, 0)

# ---- gates -------------------------------------------------------

gate  = (gatpoly & activ).merged
poly  = gatpoly.merged.data
reach = (gat_c / dbu).round

# ---- side tests --------------------------------------------------

# strips left, right, bottom, top
def strips(box, depth)
  [
    RBA::Box.new(box.left - depth, box.bottom, box.left, box.top),
    RBA::Box.new(box.right, box.bottom, box.right + depth, box.top),
    RBA::Box.new(box.left, box.bottom - depth, box.right, box.bottom),
    RBA::Box.new(box.left, box.top, box.right, box.top + depth)
  ]
end

def poly_over(box, poly)
  (RBA::Region.new(box) - poly).is_empty?
end

def poly_free(box, poly)
  (RBA::Region.new(box) & poly).is_empty?
end

# One database unit outside each side tells an end cap (all poly)
# from a channel side (no poly). Anything else is a bend.
def straight_gate(polygon, poly, reach)
  return false unless polygon.is_box?

  box   = polygon.bbox
  sides = strips(box, 1).map do |strip|
    poly_over(strip, poly) ? :cap : (poly_free(strip, poly) ? :channel : :bend)
  end

  caps = { [:cap, :cap, :channel, :channel] => [0, 1],
           [:channel, :channel, :cap, :cap] => [2, 3] }[sides]
  return false unless caps

  caps.all? { |side| poly_over(strips(box, reach)[side], poly) }
end

# ---- bent gates --------------------------------------------------

bent = polygon_layer
gate.data.each do |polygon|
  straight_gate(polygon, poly, reach) || bent.insert(polygon)
end

bent.output("bent", "gate not crossed straight by poly with Gat.c end caps")

# ---- gate count --------------------------------------------------

gate.output("gate", "gate, for the count against the extracted netlist")
