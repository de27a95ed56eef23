yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
set top datapath
if {[info exists ::env(TOP)]} { set top $::env(TOP) }

read_liberty -lib $liberty
read_slang rtl/datapath.sv rtl/scan_controller.sv rtl/logic.sv --top $top
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -liberty $liberty
# a plain shift from one register to the next reaches abc as a wire and comes back as a buffer unless
# the netlist is cleaned first
opt -purge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:$*
check -assert
select -assert-none t:$*
tee -o $out/$top.stat stat -liberty $liberty

write_verilog -noattr -noexpr $out/$top.v
write_json $out/$top.json
