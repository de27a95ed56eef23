bectrim scan controller idle on a running clock

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/scan_controller.sp

vddd VDDD 0 {vddd}
vssd VSSD 0 0

* clock through 50 ohm with 0.2 ns edges; reset released before the first edge, both gates closed
vclock clock_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 9.8n 20n)
rclock clock_source CLK 50
vreset reset_source 0 pwl(0 0 5n 0 5.2n {vddd})
rreset reset_source RST_N 50
vscan_en SCAN_EN 0 0
vscan_in SCAN_IN 0 0
vscan_update SCAN_UPDATE 0 0

xscan
+ VDDD VSSD CLK RST_N SCAN_EN SCAN_IN SCAN_UPDATE SCAN_OUT tm sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26
+ sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38
+ sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50
+ sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62
+ sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74
+ sel75 sel76 sel77 sel78 sel79 sel80 sel81 sel82 sel83 sel84 sel85 sel86
+ sel87 sel88 sel89 sel90 sel91 sel92 sel93 sel94 sel95 sel96 sel97 sel98
+ sel99 sel100 sel101 sel102 sel103 sel104 sel105 sel106 sel107 sel108 sel109 sel110
+ sel111 sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122
+ sel123 sel124 sel125 sel126 sel127 sel128 sel129 sel130 sel131 sel132 sel133 sel134
+ sel135 sel136 sel137 sel138 sel139 sel140 sel141 sel142 sel143 sel144 sel145 sel146
+ sel147 sel148 sel149 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20
+ selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 selb32
+ selb33 selb34 selb35 selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44
+ selb45 selb46 selb47 selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56
+ selb57 selb58 selb59 selb60 selb61 selb62 selb63 selb64 selb65 selb66 selb67 selb68
+ selb69 selb70 selb71 selb72 selb73 selb74 selb75 selb76 selb77 selb78 selb79 selb80
+ selb81 selb82 selb83 selb84 selb85 selb86 selb87 selb88 selb89 selb90 selb91 selb92
+ selb93 selb94 selb95 selb96 selb97 selb98 selb99 selb100 selb101 selb102 selb103 selb104
+ selb105 selb106 selb107 selb108 selb109 selb110 selb111 selb112 selb113 selb114 selb115 selb116
+ selb117 selb118 selb119 selb120 selb121 selb122 selb123 selb124 selb125 selb126 selb127 selb128
+ selb129 selb130 selb131 selb132 selb133 selb134 selb135 selb136 selb137 selb138 selb139 selb140
+ selb141 selb142 selb143 selb144 selb145 selb146 selb147 selb148 selb149 tstb0 tstb1 tstb2
+ tstb3 tstb4 tstb5 tstb6 tstb7 tstb8 tstb9 tstb10 tstb11 tstb12 tstb13 tstb14
+ tstb15 tstb16 tstb17 tstb18 prkb0 prkb1 prkb2 prkb3 prkb4 prkb5 prkb6 prkb7
+ prkb8 prkb9 prkb10 prkb11 prkb12 prkb13 prkb14 prkb15 prkb16 prkb17 prkb18
+ scan_controller

* gates of the core and the tester's input
cSCAN_OUT SCAN_OUT 0 5f
ctm tm 0 5f
csel0 sel0 0 5f
csel1 sel1 0 5f
csel2 sel2 0 5f
csel3 sel3 0 5f
csel4 sel4 0 5f
csel5 sel5 0 5f
csel6 sel6 0 5f
csel7 sel7 0 5f
csel8 sel8 0 5f
csel9 sel9 0 5f
csel10 sel10 0 5f
csel11 sel11 0 5f
csel12 sel12 0 5f
csel13 sel13 0 5f
csel14 sel14 0 5f
csel15 sel15 0 5f
csel16 sel16 0 5f
csel17 sel17 0 5f
csel18 sel18 0 5f
csel19 sel19 0 5f
csel20 sel20 0 5f
csel21 sel21 0 5f
csel22 sel22 0 5f
csel23 sel23 0 5f
csel24 sel24 0 5f
csel25 sel25 0 5f
csel26 sel26 0 5f
csel27 sel27 0 5f
csel28 sel28 0 5f
csel29 sel29 0 5f
csel30 sel30 0 5f
csel31 sel31 0 5f
csel32 sel32 0 5f
csel33 sel33 0 5f
csel34 sel34 0 5f
csel35 sel35 0 5f
csel36 sel36 0 5f
csel37 sel37 0 5f
csel38 sel38 0 5f
csel39 sel39 0 5f
csel40 sel40 0 5f
csel41 sel41 0 5f
csel42 sel42 0 5f
csel43 sel43 0 5f
csel44 sel44 0 5f
csel45 sel45 0 5f
csel46 sel46 0 5f
csel47 sel47 0 5f
csel48 sel48 0 5f
csel49 sel49 0 5f
csel50 sel50 0 5f
csel51 sel51 0 5f
csel52 sel52 0 5f
csel53 sel53 0 5f
csel54 sel54 0 5f
csel55 sel55 0 5f
csel56 sel56 0 5f
csel57 sel57 0 5f
csel58 sel58 0 5f
csel59 sel59 0 5f
csel60 sel60 0 5f
csel61 sel61 0 5f
csel62 sel62 0 5f
csel63 sel63 0 5f
csel64 sel64 0 5f
csel65 sel65 0 5f
csel66 sel66 0 5f
csel67 sel67 0 5f
csel68 sel68 0 5f
csel69 sel69 0 5f
csel70 sel70 0 5f
csel71 sel71 0 5f
csel72 sel72 0 5f
csel73 sel73 0 5f
csel74 sel74 0 5f
csel75 sel75 0 5f
csel76 sel76 0 5f
csel77 sel77 0 5f
csel78 sel78 0 5f
csel79 sel79 0 5f
csel80 sel80 0 5f
csel81 sel81 0 5f
csel82 sel82 0 5f
csel83 sel83 0 5f
csel84 sel84 0 5f
csel85 sel85 0 5f
csel86 sel86 0 5f
csel87 sel87 0 5f
csel88 sel88 0 5f
csel89 sel89 0 5f
csel90 sel90 0 5f
csel91 sel91 0 5f
csel92 sel92 0 5f
csel93 sel93 0 5f
csel94 sel94 0 5f
csel95 sel95 0 5f
csel96 sel96 0 5f
csel97 sel97 0 5f
csel98 sel98 0 5f
csel99 sel99 0 5f
csel100 sel100 0 5f
csel101 sel101 0 5f
csel102 sel102 0 5f
csel103 sel103 0 5f
csel104 sel104 0 5f
csel105 sel105 0 5f
csel106 sel106 0 5f
csel107 sel107 0 5f
csel108 sel108 0 5f
csel109 sel109 0 5f
csel110 sel110 0 5f
csel111 sel111 0 5f
csel112 sel112 0 5f
csel113 sel113 0 5f
csel114 sel114 0 5f
csel115 sel115 0 5f
csel116 sel116 0 5f
csel117 sel117 0 5f
csel118 sel118 0 5f
csel119 sel119 0 5f
csel120 sel120 0 5f
csel121 sel121 0 5f
csel122 sel122 0 5f
csel123 sel123 0 5f
csel124 sel124 0 5f
csel125 sel125 0 5f
csel126 sel126 0 5f
csel127 sel127 0 5f
csel128 sel128 0 5f
csel129 sel129 0 5f
csel130 sel130 0 5f
csel131 sel131 0 5f
csel132 sel132 0 5f
csel133 sel133 0 5f
csel134 sel134 0 5f
csel135 sel135 0 5f
csel136 sel136 0 5f
csel137 sel137 0 5f
csel138 sel138 0 5f
csel139 sel139 0 5f
csel140 sel140 0 5f
csel141 sel141 0 5f
csel142 sel142 0 5f
csel143 sel143 0 5f
csel144 sel144 0 5f
csel145 sel145 0 5f
csel146 sel146 0 5f
csel147 sel147 0 5f
csel148 sel148 0 5f
csel149 sel149 0 5f
cselb0 selb0 0 5f
cselb1 selb1 0 5f
cselb2 selb2 0 5f
cselb3 selb3 0 5f
cselb4 selb4 0 5f
cselb5 selb5 0 5f
cselb6 selb6 0 5f
cselb7 selb7 0 5f
cselb8 selb8 0 5f
cselb9 selb9 0 5f
cselb10 selb10 0 5f
cselb11 selb11 0 5f
cselb12 selb12 0 5f
cselb13 selb13 0 5f
cselb14 selb14 0 5f
cselb15 selb15 0 5f
cselb16 selb16 0 5f
cselb17 selb17 0 5f
cselb18 selb18 0 5f
cselb19 selb19 0 5f
cselb20 selb20 0 5f
cselb21 selb21 0 5f
cselb22 selb22 0 5f
cselb23 selb23 0 5f
cselb24 selb24 0 5f
cselb25 selb25 0 5f
cselb26 selb26 0 5f
cselb27 selb27 0 5f
cselb28 selb28 0 5f
cselb29 selb29 0 5f
cselb30 selb30 0 5f
cselb31 selb31 0 5f
cselb32 selb32 0 5f
cselb33 selb33 0 5f
cselb34 selb34 0 5f
cselb35 selb35 0 5f
cselb36 selb36 0 5f
cselb37 selb37 0 5f
cselb38 selb38 0 5f
cselb39 selb39 0 5f
cselb40 selb40 0 5f
cselb41 selb41 0 5f
cselb42 selb42 0 5f
cselb43 selb43 0 5f
cselb44 selb44 0 5f
cselb45 selb45 0 5f
cselb46 selb46 0 5f
cselb47 selb47 0 5f
cselb48 selb48 0 5f
cselb49 selb49 0 5f
cselb50 selb50 0 5f
cselb51 selb51 0 5f
cselb52 selb52 0 5f
cselb53 selb53 0 5f
cselb54 selb54 0 5f
cselb55 selb55 0 5f
cselb56 selb56 0 5f
cselb57 selb57 0 5f
cselb58 selb58 0 5f
cselb59 selb59 0 5f
cselb60 selb60 0 5f
cselb61 selb61 0 5f
cselb62 selb62 0 5f
cselb63 selb63 0 5f
cselb64 selb64 0 5f
cselb65 selb65 0 5f
cselb66 selb66 0 5f
cselb67 selb67 0 5f
cselb68 selb68 0 5f
cselb69 selb69 0 5f
cselb70 selb70 0 5f
cselb71 selb71 0 5f
cselb72 selb72 0 5f
cselb73 selb73 0 5f
cselb74 selb74 0 5f
cselb75 selb75 0 5f
cselb76 selb76 0 5f
cselb77 selb77 0 5f
cselb78 selb78 0 5f
cselb79 selb79 0 5f
cselb80 selb80 0 5f
cselb81 selb81 0 5f
cselb82 selb82 0 5f
cselb83 selb83 0 5f
cselb84 selb84 0 5f
cselb85 selb85 0 5f
cselb86 selb86 0 5f
cselb87 selb87 0 5f
cselb88 selb88 0 5f
cselb89 selb89 0 5f
cselb90 selb90 0 5f
cselb91 selb91 0 5f
cselb92 selb92 0 5f
cselb93 selb93 0 5f
cselb94 selb94 0 5f
cselb95 selb95 0 5f
cselb96 selb96 0 5f
cselb97 selb97 0 5f
cselb98 selb98 0 5f
cselb99 selb99 0 5f
cselb100 selb100 0 5f
cselb101 selb101 0 5f
cselb102 selb102 0 5f
cselb103 selb103 0 5f
cselb104 selb104 0 5f
cselb105 selb105 0 5f
cselb106 selb106 0 5f
cselb107 selb107 0 5f
cselb108 selb108 0 5f
cselb109 selb109 0 5f
cselb110 selb110 0 5f
cselb111 selb111 0 5f
cselb112 selb112 0 5f
cselb113 selb113 0 5f
cselb114 selb114 0 5f
cselb115 selb115 0 5f
cselb116 selb116 0 5f
cselb117 selb117 0 5f
cselb118 selb118 0 5f
cselb119 selb119 0 5f
cselb120 selb120 0 5f
cselb121 selb121 0 5f
cselb122 selb122 0 5f
cselb123 selb123 0 5f
cselb124 selb124 0 5f
cselb125 selb125 0 5f
cselb126 selb126 0 5f
cselb127 selb127 0 5f
cselb128 selb128 0 5f
cselb129 selb129 0 5f
cselb130 selb130 0 5f
cselb131 selb131 0 5f
cselb132 selb132 0 5f
cselb133 selb133 0 5f
cselb134 selb134 0 5f
cselb135 selb135 0 5f
cselb136 selb136 0 5f
cselb137 selb137 0 5f
cselb138 selb138 0 5f
cselb139 selb139 0 5f
cselb140 selb140 0 5f
cselb141 selb141 0 5f
cselb142 selb142 0 5f
cselb143 selb143 0 5f
cselb144 selb144 0 5f
cselb145 selb145 0 5f
cselb146 selb146 0 5f
cselb147 selb147 0 5f
cselb148 selb148 0 5f
cselb149 selb149 0 5f
ctstb0 tstb0 0 5f
ctstb1 tstb1 0 5f
ctstb2 tstb2 0 5f
ctstb3 tstb3 0 5f
ctstb4 tstb4 0 5f
ctstb5 tstb5 0 5f
ctstb6 tstb6 0 5f
ctstb7 tstb7 0 5f
ctstb8 tstb8 0 5f
ctstb9 tstb9 0 5f
ctstb10 tstb10 0 5f
ctstb11 tstb11 0 5f
ctstb12 tstb12 0 5f
ctstb13 tstb13 0 5f
ctstb14 tstb14 0 5f
ctstb15 tstb15 0 5f
ctstb16 tstb16 0 5f
ctstb17 tstb17 0 5f
ctstb18 tstb18 0 5f
cprkb0 prkb0 0 5f
cprkb1 prkb1 0 5f
cprkb2 prkb2 0 5f
cprkb3 prkb3 0 5f
cprkb4 prkb4 0 5f
cprkb5 prkb5 0 5f
cprkb6 prkb6 0 5f
cprkb7 prkb7 0 5f
cprkb8 prkb8 0 5f
cprkb9 prkb9 0 5f
cprkb10 prkb10 0 5f
cprkb11 prkb11 0 5f
cprkb12 prkb12 0 5f
cprkb13 prkb13 0 5f
cprkb14 prkb14 0 5f
cprkb15 prkb15 0 5f
cprkb16 prkb16 0 5f
cprkb17 prkb17 0 5f
cprkb18 prkb18 0 5f

.control
set num_threads=1
* KLU: the sparse solver spent a minute reordering this netlist
option method=gear klu
save i(vddd) v(VDDD) v(xscan.shift_clock) v(xscan.update_clock) v(sel0) v(sel1) v(selb0) v(tm) v(tstb0) v(prkb0) v(SCAN_OUT)
* between clock edges the idle controller draws only leakage, so the step may grow to 5 ns there
tran 0.1n 70n 0 5n
let scan_power = -v(VDDD) * i(vddd)
* the first cycle settles, the next two must agree
meas tran second_w avg scan_power from=30n to=50n
meas tran third_w avg scan_power from=50n to=70n
meas tran shift_clock_v max v(xscan.shift_clock) from=10n to=70n
meas tran update_clock_v max v(xscan.update_clock) from=10n to=70n
* levels that the reset left: sel0, tstb0 and prkb0 high, sel1, selb0, tm and SCAN_OUT low
meas tran sel0_v min v(sel0) from=10n to=70n
meas tran sel1_v max v(sel1) from=10n to=70n
meas tran selb0_v max v(selb0) from=10n to=70n
meas tran tm_v max v(tm) from=10n to=70n
meas tran scan_out_v max v(SCAN_OUT) from=10n to=70n
meas tran tstb0_v min v(tstb0) from=10n to=70n
meas tran prkb0_v min v(prkb0) from=10n to=70n
let low_v = max(max(sel1_v, selb0_v), max(tm_v, scan_out_v))
let high_v = min(min(sel0_v, tstb0_v), prkb0_v)
let scan_mw = 500 * (second_w + third_w)
let cycle_change_pct = 100 * abs(third_w - second_w) / abs(second_w)
print scan_mw cycle_change_pct shift_clock_v update_clock_v low_v high_v
.endc

.end
