* fantail_core, extracted
.subckt fantail_core TAIL LP LN VSS
.ends
