bectrim headroom at full scale

.include $ROOT/spice/core.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
iref IREF VSSA 20u
rref IREF VSSA 100meg
vclk CLK 0 0

* code 255, normal mode, default selection
vone one 0 {vdd}
vzero zero 0 0
xcore VDDA VSSA IREF CLK zero
+ one one one one one one one one one one one one one one one one one one one
+ one zero one one zero zero one one one one zero zero zero zero
+ one one one one one one one one zero zero zero zero zero zero zero zero
+ one one one one zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero
+ one one one one zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero
+ one one one one zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero
+ one one one one zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero
+ one one one one zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero
+ zero one zero zero one one zero zero zero zero one one one one
+ zero zero zero zero zero zero zero zero one one one one one one one one
+ zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero one one one one
+ zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero one one one one
+ zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero one one one one
+ zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero one one one one
+ zero zero zero zero one one one one zero zero zero zero one one one one zero zero zero zero one one one one
+ one one one one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one one one one
+ core_p core_n IOUT_TEST DUMP core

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
option reltol=1e-6
op

* U8 from its nets, since it will be drawn, with Vdsat from the same device in B3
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
