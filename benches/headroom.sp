bectrim headroom at full scale

.include $ROOT/spice/array.sp
.include $ROOT/benches/normal_levels.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)
rref IREF VSSA 100meg
vclk CLK 0 0

* code 255, normal mode, reset selection from the scan controller's RTL: every driver holds gp low and gn
* high, so the array without its drivers takes those levels
vone one 0 {vdd}
vzero zero 0 0
xcore
+ VDDA VSSA IREF CLK zero one zero one zero one zero one
+ zero one zero one zero one zero one zero one zero one
+ zero one zero one zero one zero one zero one zero one
+ zero one zero one zero one sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41
+ sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53
+ sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65
+ sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77
+ sel78 sel79 sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89
+ sel90 sel91 sel92 sel93 sel94 sel95 sel96 sel97 sel98 sel99 sel100 sel101
+ sel102 sel103 sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111 sel112 sel113
+ sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123 sel124 sel125
+ sel126 sel127 sel128 sel129 sel130 sel131 sel132 sel133 sel134 sel135 sel136 sel137
+ sel138 sel139 sel140 sel141 sel142 sel143 sel144 sel145 sel146 sel147 sel148 sel149
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11
+ selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23
+ selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 selb32 selb33 selb34 selb35
+ selb36 selb37 selb38 selb39 selb40 selb41 selb42 selb43 selb44 selb45 selb46 selb47
+ selb48 selb49 selb50 selb51 selb52 selb53 selb54 selb55 selb56 selb57 selb58 selb59
+ selb60 selb61 selb62 selb63 selb64 selb65 selb66 selb67 selb68 selb69 selb70 selb71
+ selb72 selb73 selb74 selb75 selb76 selb77 selb78 selb79 selb80 selb81 selb82 selb83
+ selb84 selb85 selb86 selb87 selb88 selb89 selb90 selb91 selb92 selb93 selb94 selb95
+ selb96 selb97 selb98 selb99 selb100 selb101 selb102 selb103 selb104 selb105 selb106 selb107
+ selb108 selb109 selb110 selb111 selb112 selb113 selb114 selb115 selb116 selb117 selb118 selb119
+ selb120 selb121 selb122 selb123 selb124 selb125 selb126 selb127 selb128 selb129 selb130 selb131
+ selb132 selb133 selb134 selb135 selb136 selb137 selb138 selb139 selb140 selb141 selb142 selb143
+ selb144 selb145 selb146 selb147 selb148 selb149 tstb0 tstb1 tstb2 tstb3 tstb4 tstb5
+ tstb6 tstb7 tstb8 tstb9 tstb10 tstb11 tstb12 tstb13 tstb14 tstb15 tstb16 tstb17
+ tstb18 prkb0 prkb1 prkb2 prkb3 prkb4 prkb5 prkb6 prkb7 prkb8 prkb9 prkb10
+ prkb11 prkb12 prkb13 prkb14 prkb15 prkb16 prkb17 prkb18 core_p core_n IOUT_TEST DUMP
+ array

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
* KLU took a fifth off this run at slow, 27 C, every margin the same to 0.1 uV
option reltol=1e-6 klu
op

* U8 from its nets, since it will be drawn, with Vdsat from the same device in B3. B3's switches are
* fingers of 0.5 um and U8's of 2 um, whose Vdsat is 3 to 6 mV lower at 32 uA (ss -40 C to ff 105 C),
* so the switch's margin reads that much low.
let unit = v(VDDA) - v(xcore.xU8.drain1) - @n.xcore.xb3.xunit1.nsg13_lv_pmos[vdss]
let cascode = v(xcore.xU8.cascode_source) - v(xcore.xU8.cascode_drain) - @n.xcore.xb3.xcascode.nsg13_lv_pmos[vdss]
let switch = v(xcore.xU8.cascode_drain) - v(IOUTP) - @n.xcore.xb3.xdata_p.nsg13_lv_pmos[vdss]
let least = unit
if cascode < least
  let least = cascode
end
if switch < least
  let least = switch
end
let margin_mv = 1000 * least
let unit_margin_mv = 1000 * unit
let cascode_margin_mv = 1000 * cascode
let switch_margin_mv = 1000 * switch
let output_mv = 1000 * v(IOUTP)
print margin_mv unit_margin_mv cascode_margin_mv switch_margin_mv output_mv

* bias, a schematic, so each device gives its own Vdsat
let reference_unit_margin_mv = 1000 * (v(VDDA) - v(xcore.xbias.reference_drain) - @n.xcore.xbias.xreference_unit.nsg13_lv_pmos[vdss])
let reference_cascode_margin_mv = 1000 * (v(xcore.xbias.reference_source) - v(xcore.xbias.reference_out) - @n.xcore.xbias.xreference_cascode.nsg13_lv_pmos[vdss])
let shift_unit_margin_mv = 1000 * (v(VDDA) - v(xcore.vbu) - @n.xcore.xbias.xshift_unit.nsg13_lv_pmos[vdss])
let copy_unit_margin_mv = 1000 * (v(VDDA) - v(xcore.xbias.copy_drain) - @n.xcore.xbias.xcopy_unit.nsg13_lv_pmos[vdss])
let copy_cascode_margin_mv = 1000 * (v(xcore.xbias.copy_source) - v(xcore.xbias.mirror) - @n.xcore.xbias.xcopy_cascode.nsg13_lv_pmos[vdss])
let mirror_in_margin_mv = 1000 * (v(xcore.xbias.mirror) - @n.xcore.xbias.xmirror_in.nsg13_lv_nmos[vdss])
let mirror_out_margin_mv = 1000 * (v(xcore.vbc) - @n.xcore.xbias.xmirror_out.nsg13_lv_nmos[vdss])
let cascode_diode_margin_mv = 1000 * (v(VDDA) - v(xcore.vbc) - @n.xcore.xbias.xcascode_diode.nsg13_lv_pmos[vdss])
print reference_unit_margin_mv reference_cascode_margin_mv shift_unit_margin_mv copy_unit_margin_mv copy_cascode_margin_mv mirror_in_margin_mv mirror_out_margin_mv cascode_diode_margin_mv
let bias_least = reference_unit_margin_mv
foreach margin reference_cascode_margin_mv shift_unit_margin_mv copy_unit_margin_mv copy_cascode_margin_mv mirror_in_margin_mv mirror_out_margin_mv cascode_diode_margin_mv
  if $margin < bias_least
    let bias_least = $margin
  end
end
let bias_margin_mv = bias_least
let least_margin_mv = bias_margin_mv
if margin_mv < least_margin_mv
  let least_margin_mv = margin_mv
end
print bias_margin_mv least_margin_mv

* The select replicas are switches in triode, like the array's, so they are not margins. Their
* drops, and the reference unit's Vsd against U8's, show that the reference copies the array.
let reference_select_mv = 1000 * (v(xcore.xbias.reference_drain) - v(xcore.xbias.reference_source))
let copy_select_mv = 1000 * (v(xcore.xbias.copy_drain) - v(xcore.xbias.copy_source))
let reference_vsd_error_mv = 1000 * (v(xcore.xU8.drain1) - v(xcore.xbias.reference_drain))
print reference_select_mv copy_select_mv reference_vsd_error_mv
.endc

.end
