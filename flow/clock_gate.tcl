# Clock gate onto sg13g2_lgcp_1, in ORFS's canonicalize step
techmap -map $::env(SCHWAKE_CELLS)
hierarchy -check -top $::env(DESIGN_NAME)
