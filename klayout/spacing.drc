# ------------------------------------------------------------------
# spacing.drc : diffusion distance of listed node pairs
# ------------------------------------------------------------------

# ---- run variables -----------------------------------------------

{
  "input"     => $input,
  "topcell"   => $topcell,
  "schematic" => $schematic,
  "pairs"     => $pairs,
  "results"   => $results,
  "report"    => $report
}.each do |name, value|
  (value.nil? || value.empty?) && raise("spacing.drc needs -rd #{name}=...")
end

source($input, $topcell)
deep
verbose(false)

# ---- requested pairs ---------------------------------------------

# One pair a line, as the driver writes it: NODE NODE DISTANCE_NM.
requests = File.readlines($pairs).each_with_index.map do |line, index|
  words = line.split
  (words.size == 3 && words[2] =~ /\A\d+\z/) ||
    raise("#{$pairs} line #{index + 1} is not 'NODE NODE DISTANCE_NM'")
  [words[0].upcase, words[1].upcase, words[2].to_i]
end

# ---- layers ------------------------------------------------------

activ      = input(1, 0)
gatpoly    = input(5, 0)
cont       = input(6, 0)
metal1     = input(8, 0) + input(8, 2)
metal1_txt = labels(8, 25)
psd        = input(14, 0)
via1       = input(19, 0)
metal2     = input(10, 0) + input(10, 2)
metal2_txt = labels(10, 25)
nwell      = input(31, 0)
substrate  = polygon_layer

# ---- devices and diffusion ---------------------------------------

gate       = activ & gatpoly
nmos_gate  = (gate - nwell) - psd
pmos_gate  = (gate & nwell) & psd

diffusion  = activ - gatpoly
nmos_sd    = (diffusion - nwell) - psd
pmos_sd    = (diffusion & nwell) & psd
ptap       = (diffusion - nwell) & psd
ntap       = (diffusion & nwell) - psd

extract_devices(mos4("sg13_lv_nmos"),
                { "SD" => nmos_sd, "G" => nmos_gate, "P" => gatpoly, "W" => substrate })
extract_devices(mos4("sg13_lv_pmos"),
                { "SD" => pmos_sd, "G" => pmos_gate, "P" => gatpoly, "W" => nwell })

# ---- connectivity ------------------------------------------------

[nmos_sd, pmos_sd, ptap, ntap, gatpoly].each { |layer| connect(layer, cont) }
connect(cont,   metal1)
connect(metal1, metal1_txt)
connect(metal1, via1)
connect(via1,   metal2)
connect(metal2, metal2_txt)
connect(nwell,  ntap)

# The taps join the substrate and the well to VSS and VDD through
# their contacts, so the bulk terminals need no names of their own.
connect_global(substrate, "SUBSTRATE")
connect_global(ptap,      "SUBSTRATE")

# ---- layout netlist ----------------------------------------------

netlist
extraction = l2n_data
layout     = extraction.netlist
layout.case_sensitive = false
layout.flatten
layout.simplify

circuits = layout.each_circuit.select { |circuit| circuit.name.casecmp?($topcell) }
circuits.size == 1 || raise("the layout netlist holds no circuit #{$topcell}")
layout_circuit = circuits[0]

# ---- schematic ---------------------------------------------------

schematic = RBA::Netlist.new
schematic.read($schematic, RBA::NetlistSpiceReader.new)
schematic.case_sensitive = false
schematic_circuit = schematic.circuit_by_name($topcell.upcase)
schematic_circuit || raise("#{$schematic} has no .SUBCKT #{$topcell}")

# Only the cell and what it calls are compared.
kept  = [schematic_circuit]
index = 0
while index < kept.size
  kept[index].each_subcircuit { |call| kept.include?(call.circuit_ref) || kept << call.circuit_ref }
  index += 1
end
schematic.each_circuit.to_a.each { |circuit| kept.include?(circuit) || schematic.remove(circuit) }
schematic.flatten
schematic.combine_devices

# ---- match -------------------------------------------------------

comparer  = RBA::NetlistComparer.new
reference = RBA::NetlistCrossReference.new
comparer.same_circuits(layout_circuit, schematic_circuit)
matched   = comparer.compare(layout, schematic, reference)

nodes = {}
reference.each_circuit_pair do |circuits|
  (circuits.first && circuits.first.name == layout_circuit.name) || next
  reference.each_net_pair(circuits) do |pair|
    (pair.first && pair.second) || next
    nodes[pair.second.name.to_s.upcase] = pair.first
  end
end

# ---- diffusion per node ------------------------------------------

schematic_nets = schematic_circuit.each_net.map { |net| net.name.to_s.upcase }
pieces  = {}
missing = {}

requests.flat_map { |first, second, _| [first, second] }.uniq.each do |node|
  if !schematic_nets.include?(node)
    missing[node] = "the schematic has no net #{node}"
  elsif !nodes[node]
    missing[node] = "net #{node} matches no layout net"
  else
    region = RBA::Region.new
    [nmos_sd, pmos_sd].each do |layer|
      region += extraction.shapes_of_net(nodes[node], layer.data, true)
    end
    polygons = region.merged.each.to_a
    if polygons.empty?
      missing[node] = "net #{node} has no source or drain diffusion"
    else
      pieces[node] = polygons
    end
  end
end

# ---- exact distance ----------------------------------------------

# Squared distances are kept as rationals of database units, so a pair
# exactly at its requested distance compares equal and is not short.
def cross(a, b, c)
  (b.x - a.x) * (c.y - a.y) - (b.y - a.y) * (c.x - a.x)
end

def point_to_edge(point, edge)
  dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
  px, py = point.x - edge.p1.x, point.y - edge.p1.y
  along  = px * dx + py * dy
  length = dx * dx + dy * dy
  return px * px + py * py if along <= 0 || length == 0
  return (point.x - edge.p2.x) ** 2 + (point.y - edge.p2.y) ** 2 if along >= length
  Rational((px * dy - py * dx) ** 2, length)
end

def edges_cross?(one, two)
  signs = [cross(one.p1, one.p2, two.p1), cross(one.p1, one.p2, two.p2),
           cross(two.p1, two.p2, one.p1), cross(two.p1, two.p2, one.p2)]
  signs[0] * signs[1] < 0 && signs[2] * signs[3] < 0
end

def edge_to_edge(one, two)
  edges_cross?(one, two) && (return 0)
  [point_to_edge(one.p1, two), point_to_edge(one.p2, two),
   point_to_edge(two.p1, one), point_to_edge(two.p2, one)].min
end

def polygon_to_polygon(one, two)
  touching = one.each_point_hull.any? { |point| two.inside?(point) } ||
             two.each_point_hull.any? { |point| one.inside?(point) }
  touching && (return [0, nil])
  best = nil
  one.each_edge do |first|
    two.each_edge do |second|
      squared = edge_to_edge(first, second)
      best = [squared, RBA::EdgePair.new(first, second)] if best.nil? || squared < best[0]
    end
  end
  best
end

# ---- pairs -------------------------------------------------------

database = RBA::ReportDatabase.new("spacing of #{$topcell}")
database.top_cell_name = $topcell
marker_cell = database.create_cell($topcell)
short_kind   = database.create_category("short")
missing_kind = database.create_category("missing")
short_kind.description   = "listed pair closer than requested"
missing_kind.description = "listed node not found in the layout"

dbu_nm = Rational((dbu * 1_000_000).round, 1000)
lines  = ["cell #{$topcell} #{matched ? 'match' : 'mismatch'}"]

missing.each do |node, reason|
  lines << "missing #{node} #{reason}"
  item = database.create_item(marker_cell, missing_kind)
  item.add_value("#{node}: #{reason}")
end

requests.each do |first, second, distance|
  if !pieces[first] || !pieces[second]
    lines << "unmeasured #{first} #{second} #{distance}"
    next
  end

  best = nil
  pieces[first].each do |one|
    pieces[second].each do |two|
      found = polygon_to_polygon(one, two)
      best  = found if best.nil? || found[0] < best[0]
    end
  end

  squared_nm = best[0] * dbu_nm * dbu_nm
  short      = squared_nm < distance * distance
  measured   = Math.sqrt(squared_nm.to_f)
  lines << format("pair %s %s %d %.3f %s", first, second, distance, measured,
                  short ? "short" : "kept")

  if short
    item = database.create_item(marker_cell, short_kind)
    best[1] && item.add_value(best[1].to_dtype(dbu))
    item.add_value(format("%s to %s: %.3f um, %.3f um requested", first, second,
                          measured / 1000, distance / 1000.0))
  end
end

# ---- results -----------------------------------------------------

database.save($report)
lines << "end #{requests.size}"
File.write($results, lines.join("\n") + "\n")
