unary cell output step through its driver into the load

.include $ROOT/spice/bias.sp
.include $ROOT/spice/driver.sp
.include $ROOT/spice/load.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)
rref IREF VSSA 100meg
cref IREF VSSA 2p   $ pad and wiring of the reference pin

* clock and data through 50 ohm with 0.2 ns edges; the driver passes d while CLK is low
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
rclock clock_source CLK 50
vdata data_source 0 pwl(0 0 22n 0 22.2n {vdd} 42n {vdd} 42.2n 0)
rdata data_source d 50
vmode tm 0 0
xdriver VDDA VSSA CLK d tm gp gn driver

* default selection: spares 0 to 3 on, 4 to 7 on DUMP
vone one 0 {vdd}
vzero zero 0 0
xcell VDDA VSSA vbu vbc one one one one zero zero zero zero zero zero zero zero one one one one
+ gp gn one one core_p core_n IOUT_TEST DUMP unary_cell
xbias VDDA VSSA IREF vbu vbc bias

* current read between cell and load
vsense_p core_p IOUTP 0
vsense_n core_n IOUTN 0
xload IOUTP IOUTN VSSA load
cpad_p IOUTP VSSA 2p
cpad_n IOUTN VSSA 2p
vtest IOUT_TEST VSSA 0.1
vdump DUMP VSSA 0

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsense_p) v(CLK) v(gp) v(gn)
tran 10p 70n 0 50p
meas tran clock_high max v(CLK)
let clock_half = clock_high / 2
meas tran edge_up when v(CLK)=$&clock_half fall=1 from=28n
meas tran edge_down when v(CLK)=$&clock_half fall=1 from=48n
meas tran low find i(vsense_p) at=29n
meas tran high find i(vsense_p) at=49n
meas tran final_low find i(vsense_p) at=69n
* half a unit of the 16 that the cell steers
let half_lsb = abs(high - low) / 32
let error_up = abs(i(vsense_p) - high) - half_lsb
let error_down = abs(i(vsense_p) - final_low) - half_lsb
meas tran settled_up when error_up=0 cross=last from=28n to=48n
meas tran settled_down when error_down=0 cross=last from=48n to=69n
let time_up_ns = 1e9 * (settled_up - edge_up)
let time_down_ns = 1e9 * (settled_down - edge_down)
let time_ns = time_up_ns
if time_down_ns > time_ns
  let time_ns = time_down_ns
end
let current_ua = 1e6 * abs(high - low)
print time_ns time_up_ns time_down_ns current_ua
.endc

.end
