# ---------------------------------------------------------------------------
# synth.tcl : Yosys synthesis of hawca_seq to sg13g2 cells
# ---------------------------------------------------------------------------
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir  build/rtl

file mkdir $out_dir

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/hawca_seq.sv --top hawca_seq
hierarchy -check -top hawca_seq

# Generic synthesis
synth -top hawca_seq -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants from tie cells, no assigns
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert

# Results
tee -o $out_dir/hawca_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/hawca_seq_syn.v
