yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl

read_liberty -lib $liberty
read_slang rtl/datapath.sv
hierarchy -check -top datapath
synth -top datapath -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:$*
check -assert
select -assert-none t:$*
stat -liberty $liberty

write_verilog -noattr -noexpr $out/datapath.v
write_json $out/datapath.json
