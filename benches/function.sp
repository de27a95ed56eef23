bectrim function at 50 MS/s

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
* Reset and each code change with a falling clock edge, 10 ns ahead of the rising edge that registers
* them, so that their ramps fall in the time steps that the clock edge takes anyway. The clock starts
* low, so that the operating point holds code 0 through open drivers, and reset and the first code
* change at the start, where the steps are small anyway.
vclock clock_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source CLK 50
vreset reset_source 0 pwl(0 0 0.2n {vddd})
rreset reset_source RST_N 50
vcode0 code_source0 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 40n 0 40.2n {vddd} 60n {vddd} 60.2n 0 80n 0 80.2n {vddd} 100n {vddd} 100.2n 0 120n 0 120.2n {vddd} 140n {vddd} 140.2n 0 160n 0 160.2n {vddd} 180n {vddd} 180.2n 0 200n 0 200.2n {vddd} 220n {vddd} 220.2n 0 240n 0 240.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 340n 0 340.2n {vddd} 360n {vddd} 360.2n 0)
rcode0 code_source0 D0 50
vcode1 code_source1 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 60n 0 60.2n {vddd} 100n {vddd} 100.2n 0 120n 0 120.2n {vddd} 140n {vddd} 140.2n 0 160n 0 160.2n {vddd} 180n {vddd} 180.2n 0 200n 0 200.2n {vddd} 220n {vddd} 220.2n 0 240n 0 240.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode1 code_source1 D1 50
vcode2 code_source2 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 100n 0 100.2n {vddd} 140n {vddd} 140.2n 0 160n 0 160.2n {vddd} 180n {vddd} 180.2n 0 200n 0 200.2n {vddd} 220n {vddd} 220.2n 0 240n 0 240.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode2 code_source2 D2 50
vcode3 code_source3 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 140n 0 140.2n {vddd} 180n {vddd} 180.2n 0 200n 0 200.2n {vddd} 220n {vddd} 220.2n 0 240n 0 240.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode3 code_source3 D3 50
vcode4 code_source4 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 180n 0 180.2n {vddd} 220n {vddd} 220.2n 0 240n 0 240.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode4 code_source4 D4 50
vcode5 code_source5 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 220n 0 220.2n {vddd} 260n {vddd} 260.2n 0 280n 0 280.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode5 code_source5 D5 50
vcode6 code_source6 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 260n 0 260.2n {vddd} 300n {vddd} 300.2n 0 320n 0 320.2n {vddd} 360n {vddd} 360.2n 0)
rcode6 code_source6 D6 50
vcode7 code_source7 0 pwl(0 0 0.2n {vddd} 20n {vddd} 20.2n 0 300n 0 300.2n {vddd} 360n {vddd} 360.2n 0)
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

.control
set num_threads=1
* KLU needs pivrel 0.1 to find this netlist's operating point; at its default it finds none, nor at 1e-3
* Each code is read settled, so the truncation error may be looser than the defaults: chgtol 1e-13 and
* trtol 14 move no read by more than 0.0002 LSB and U8's gate crossing by about 5 mV and 10 ps.
option method=gear reltol=1e-4 klu pivrel=0.1 chgtol=1e-13 trtol=14
save i(vsense_p)
tran 0.1n 400n 0 2n
* each code is read 1 ns before the falling edge that ends its update
meas tran current0 find i(vsense_p) at=19n
meas tran current1 find i(vsense_p) at=39n
meas tran current2 find i(vsense_p) at=59n
meas tran current3 find i(vsense_p) at=79n
meas tran current4 find i(vsense_p) at=99n
meas tran current5 find i(vsense_p) at=119n
meas tran current6 find i(vsense_p) at=139n
meas tran current7 find i(vsense_p) at=159n
meas tran current8 find i(vsense_p) at=179n
meas tran current9 find i(vsense_p) at=199n
meas tran current10 find i(vsense_p) at=219n
meas tran current11 find i(vsense_p) at=239n
meas tran current12 find i(vsense_p) at=259n
meas tran current13 find i(vsense_p) at=279n
meas tran current14 find i(vsense_p) at=299n
meas tran current15 find i(vsense_p) at=319n
meas tran current16 find i(vsense_p) at=339n
meas tran current17 find i(vsense_p) at=359n
meas tran current18 find i(vsense_p) at=379n
meas tran current19 find i(vsense_p) at=399n
let lsb = (current1 - current0) / 255
let worst = 0
let error = abs(current0 - current0 - 0 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current1 - current0 - 255 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current2 - current0 - 0 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current3 - current0 - 1 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current4 - current0 - 2 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current5 - current0 - 3 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current6 - current0 - 4 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current7 - current0 - 7 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current8 - current0 - 8 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current9 - current0 - 15 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current10 - current0 - 16 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current11 - current0 - 31 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current12 - current0 - 32 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current13 - current0 - 63 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current14 - current0 - 64 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current15 - current0 - 127 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current16 - current0 - 128 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current17 - current0 - 254 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current18 - current0 - 255 * lsb) / lsb
if error > worst
  let worst = error
end
let error = abs(current19 - current0 - 0 * lsb) / lsb
if error > worst
  let worst = error
end
let code_error_lsb = worst
let unit_ua = 1e6 * current1 / 255
print code_error_lsb unit_ua
.endc

.end
