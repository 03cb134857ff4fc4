# ------------------------------------------------------------------
# rings.drc : closed guard rings and buried layer
# ------------------------------------------------------------------

# ---- run variables -----------------------------------------------

{ "input" => $input, "topcell" => $topcell, "report" => $report }.each do |name, value|
  (value.nil? || value.empty?) && raise("rings.drc needs -rd #{name}=...")
end

source($input, $topcell)
report("guard rings of #{$topcell}", $report)
flat
verbose(false)

# ---- layers ------------------------------------------------------

activ   = input(1, 0)
gatpoly = input(5, 0)
psd     = input(14, 0)
nwell   = input(31, 0)
nbulay  = input(32, 0)

# ---- gates -------------------------------------------------------

gate = gatpoly & activ
nmos = gate - nwell
pmos = gate & nwell

# ---- taps --------------------------------------------------------

# Tap Activ under GatPoly is taken out, because a poly crossing
# splits the diffusion and leaves the ring open.
ptap = ((activ & psd) - nwell) - gatpoly
ntap = ((activ & nwell) - psd) - gatpoly

# ---- closed loops ------------------------------------------------

# A cell with no loop gets one marker on its extent, or on a small
# box at the origin when the cell holds no shapes at all.
[
  ["pring", ptap, nmos, "ptap", "NMOS"],
  ["nring", ntap, pmos, "ntap", "PMOS"]
].each do |name, tap, gates, kind, device|
  holes   = tap.holes
  missing = polygon_layer
  if holes.is_empty?
    missing = extent
    missing.is_empty? && missing.insert(RBA::DBox.new(0, 0, 0.01, 0.01))
  end

  missing.output("#{name}_open", "no closed #{kind} loop")
  gates.not_inside(holes).output("#{name}_gate", "#{device} gate outside every closed #{kind} loop")
end

# ---- buried layer ------------------------------------------------

nbulay.merged.output("nbulay", "nBuLay polygon")

# ---- gate count --------------------------------------------------

gate.merged.output("gate", "gate, for the count against the extracted netlist")
