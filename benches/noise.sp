bectrim output noise at mid-scale

.include $ROOT/spice/core.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
iref IREF VSSA 20u ac 1
rref IREF VSSA 100meg
cref IREF VSSA 2p
vclk CLK 0 0

* code 128, normal mode, default selection
vone one 0 {vdd}
vzero zero 0 0
xcore VDDA VSSA IREF CLK zero
+ zero zero zero zero one one one one one one one one zero zero zero zero zero zero zero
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

vsense_p core_p IOUTP 0
vsense_n core_n IOUTN 0
xload IOUTP IOUTN VSSA load
cpad_p IOUTP VSSA 2p
cpad_n IOUTN VSSA 2p
vtest IOUT_TEST VSSA 0.1
vdump DUMP VSSA 0

.control
set num_threads=1
* KLU gives wrong noise, so this deck runs on the sparse solver
option sparse reltol=1e-6 rshunt=3e12
op
let lsb_uv = 1e6 * 2 * v(IOUTP) / 128
print lsb_uv
noise v(IOUTP,IOUTN) iref dec 20 1k 1g
let wide_uv = 1e6 * onoise_total
print wide_uv
noise v(IOUTP,IOUTN) iref dec 20 1k 25meg
let nyquist_uv = 1e6 * onoise_total
let nyquist_lsb = nyquist_uv / op1.lsb_uv
print nyquist_uv nyquist_lsb
.endc

.end
