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
.endc

.end
