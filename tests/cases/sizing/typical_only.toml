# ------------------------------------------------------------------
# typical_only.toml : configuration without the slow corner
# ------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

# ---- corners -----------------------------------------------------

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.2
temp    = 25
lib     = ["lib/tiguard_typ_1p20V_25C.lib"]
