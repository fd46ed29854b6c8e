"""Band search and pump-current trim, the rules that the controller uses."""

FREF = 250e6
TAP_CYCLES = 64
TAP_SPAN = 0.2  # V between tap 0 (VSG 0.545 V) and tap 7 (VSG 0.345 V)

# DESIGN POINT OF THE FILTER
# Icp·Kv/N at tt and N = 16: 20 units of the 1.5 uA design Iu and Kv = 4.6 GHz/V.
DESIGN_UNITS = 20
DESIGN_IU = 1.5e-6
DESIGN_KV = 4.6e9
DESIGN_N = 16

# units·delta is held at the design product, since delta is proportional to Kv/N
RULE_CONSTANT = round(DESIGN_UNITS * DESIGN_KV * TAP_CYCLES * TAP_SPAN / (DESIGN_N * FREF))

# Codes the rule may pick: delta from 11 to 19 counts, which covers Kv/f from
# about 0.9 to 1.4 per volt with one count of error either way.
ICODE_LOW = 7
ICODE_HIGH = 19
