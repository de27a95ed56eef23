bectrim full-scale settling

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/datapath.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/bectrim.sp
.include $ROOT/benches/normal_levels.sp

* supplies and reference
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vddd VDDD 0 {vddd}
vssd VSSD 0 0
biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)
rref IREF VSSA 100meg
cref IREF VSSA 2p   $ pad and wiring of the reference pin

* clock, reset and code through 50 ohm with 0.2 ns edges
* The clock starts low, so that the operating point holds code 0 through open drivers, and reset and
* the first code change at the start. The code returns to 0 with the falling edge at 60 ns.
vclock clock_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source CLK 50
vreset reset_source 0 pwl(0 0 0.2n {vddd})
rreset reset_source RST_N 50
vcode0 code_source0 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode0 code_source0 D0 50
vcode1 code_source1 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode1 code_source1 D1 50
vcode2 code_source2 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode2 code_source2 D2 50
vcode3 code_source3 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode3 code_source3 D3 50
vcode4 code_source4 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode4 code_source4 D4 50
vcode5 code_source5 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode5 code_source5 D5 50
vcode6 code_source6 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode6 code_source6 D6 50
vcode7 code_source7 0 pwl(0 0 0.2n {vddd} 60n {vddd} 60.2n 0)
rcode7 code_source7 D7 50

xbectrim
+ VDDA VSSA VDDD VSSD IREF CLK RST_N D0 D1 D2 D3 D4
+ D5 D6 D7 tm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43
+ sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55
+ sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67
+ sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89 sel90 sel91
+ sel92 sel93 sel94 sel95 sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103
+ sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111 sel112 sel113 sel114 sel115
+ sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123 sel124 sel125 sel126 sel127
+ sel128 sel129 sel130 sel131 sel132 sel133 sel134 sel135 sel136 sel137 sel138 sel139
+ sel140 sel141 sel142 sel143 sel144 sel145 sel146 sel147 sel148 sel149 selb0 selb1
+ selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13
+ selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25
+ selb26 selb27 selb28 selb29 selb30 selb31 selb32 selb33 selb34 selb35 selb36 selb37
+ selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47 selb48 selb49
+ selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59 selb60 selb61
+ selb62 selb63 selb64 selb65 selb66 selb67 selb68 selb69 selb70 selb71 selb72 selb73
+ selb74 selb75 selb76 selb77 selb78 selb79 selb80 selb81 selb82 selb83 selb84 selb85
+ selb86 selb87 selb88 selb89 selb90 selb91 selb92 selb93 selb94 selb95 selb96 selb97
+ selb98 selb99 selb100 selb101 selb102 selb103 selb104 selb105 selb106 selb107 selb108 selb109
+ selb110 selb111 selb112 selb113 selb114 selb115 selb116 selb117 selb118 selb119 selb120 selb121
+ selb122 selb123 selb124 selb125 selb126 selb127 selb128 selb129 selb130 selb131 selb132 selb133
+ selb134 selb135 selb136 selb137 selb138 selb139 selb140 selb141 selb142 selb143 selb144 selb145
+ selb146 selb147 selb148 selb149 tstb0 tstb1 tstb2 tstb3 tstb4 tstb5 tstb6 tstb7
+ tstb8 tstb9 tstb10 tstb11 tstb12 tstb13 tstb14 tstb15 tstb16 tstb17 tstb18 prkb0
+ prkb1 prkb2 prkb3 prkb4 prkb5 prkb6 prkb7 prkb8 prkb9 prkb10 prkb11 prkb12
+ prkb13 prkb14 prkb15 prkb16 prkb17 prkb18 core_p core_n IOUT_TEST DUMP
+ bectrim

* currents read between core and load
vsense_p core_p IOUTP 0
vsense_n core_n IOUTN 0
xload IOUTP IOUTN VSSA load
cpad_p IOUTP VSSA 2p
cpad_n IOUTN VSSA 2p
vtest IOUT_TEST VSSA 0.1
vdump DUMP VSSA 0

* step guard
* ngspice takes one maximum step for a whole run. Inside each window a 10 fF capacitor on a 2 GHz sine
* and one on its cosine hold the truncation-error step near 50 ps (at reltol 1e-4, chgtol 1e-13 and the
* default trtol), from 0.6 ns before each judged clock edge until its tail is read (19 ns) or past the
* 12 ns limit; elsewhere the step may grow to 2 ns. Their nodes connect to nothing else. The windows
* follow the clock edges at 20.1 and 80.1 ns.
vstep_window step_window 0 pwl(0 0 19.5n 0 19.6n 1 39.6n 1 39.7n 0 79.5n 0 79.6n 1 92.5n 1 92.6n 0)
bstep_sine step_sine 0 v=v(step_window)*sin(2*3.141592653589793*2e9*time)
cstep_sine step_sine 0 10f
bstep_cosine step_cosine 0 v=v(step_window)*cos(2*3.141592653589793*2e9*time)
cstep_cosine step_cosine 0 10f

.control
set num_threads=1
* KLU needs pivrel 0.1, as in the function deck. The sparse solver spent half of the run factoring.
* chgtol 1e-13 coarsens the steps outside the windows; the guard's capacitors are ten times the size
* that held 50 ps at the default, so the windows keep their step
option method=gear reltol=1e-4 chgtol=1e-13 klu pivrel=0.1
save v(IOUTP) v(CLK) v(xbectrim.xcore.gp_U8) v(xbectrim.xcore.gn_U8) v(xbectrim.xcore.xu8.cascode_source) v(xbectrim.xcore.xu8.cascode_drain)
tran 10p 130n 0 2n
meas tran clock_high max v(CLK)
let clock_half = clock_high / 2
meas tran edge_up when v(CLK)=$&clock_half fall=1 from=18n
meas tran edge_down when v(CLK)=$&clock_half fall=1 from=78n
meas tran low find v(IOUTP) at=19n
meas tran high find v(IOUTP) at=79n
meas tran final_low find v(IOUTP) at=129n
let half_lsb = (high - low) / 510
let error_up = abs(v(IOUTP) - high) - half_lsb
let error_down = abs(v(IOUTP) - final_low) - half_lsb
meas tran settled_up when error_up=0 cross=last from=18n to=78n
meas tran settled_down when error_down=0 cross=last from=78n to=129n
let time_up_ns = 1e9 * (settled_up - edge_up)
let time_down_ns = 1e9 * (settled_down - edge_down)
* what is left of the rising step one update later, just before the next code could pass
let late_time = edge_up + 19e-9
meas tran late find v(IOUTP) at=$&late_time
let tail_lsb = abs(late - high) / (2 * half_lsb)
let time_ns = time_up_ns
if time_down_ns > time_ns
  let time_ns = time_down_ns
end
meas tran crossing_up when v(xbectrim.xcore.gp_U8)=v(xbectrim.xcore.gn_U8) cross=1 from=18n to=78n
meas tran crossing_down when v(xbectrim.xcore.gp_U8)=v(xbectrim.xcore.gn_U8) cross=1 from=78n to=129n
meas tran crossing_up_v find v(xbectrim.xcore.gp_U8) at=crossing_up
meas tran crossing_down_v find v(xbectrim.xcore.gp_U8) at=crossing_down
let crossing_v = crossing_up_v
if crossing_down_v > crossing_v
  let crossing_v = crossing_down_v
end
let cascode_vsd = v(xbectrim.xcore.xu8.cascode_source) - v(xbectrim.xcore.xu8.cascode_drain)
meas tran cascode_least min cascode_vsd from=18n to=129n
* B3's cascode at the run's last point, settled at code 0 as at the operating point; an op analysis of
* its own cost a second operating point
let cascode_vdsat = @n.xbectrim.xcore.xb3.xcascode.nsg13_lv_pmos[vdss]
let cascode_margin_mv = 1000 * (cascode_least - cascode_vdsat)
print time_ns time_up_ns time_down_ns crossing_v cascode_margin_mv tail_lsb
wrdata waveform.txt v(IOUTP) v(xbectrim.xcore.gp_U8) v(xbectrim.xcore.gn_U8)
.endc

.end
