# wake_seq onto the SG13G2 standard cells, run from the project root with LIBERTY set
yosys -import

set liberty $::env(LIBERTY)

# Sources
# The clock gate module comes in as a black-box instance. The kit marks sg13g2_lgcp_1 dont_use, so
# no mapper would ever pick it, and we replace the instance with the cell ourselves.
read_liberty -lib $liberty
read_slang --blackboxed-module wake_seq_clock_gate rtl/wake_seq.sv
hierarchy -check -top wake_seq

# Clock gate
techmap -map syn/wake_seq_cells.v
hierarchy -check -top wake_seq

# Generic synthesis
synth -top wake_seq -flatten
opt_clean -purge

# Cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

# Checks and netlists
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/syn/wake_seq.v
write_json build/syn/wake_seq.json
