.subckt binary1 VDDA VSSA vbu vbc sel0 sel1 selb0 selb1 gp gn tstb prkb IOUTP IOUTN IOUT_TEST DUMP

* selectable units
xunit1  drain1  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u   $ W*L 1.4 um2 for 2.5% sigma(dI/I) at 27 C
xunit2  drain2  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xon1    cascode_source selb0  drain1  VDDA sg13_lv_pmos w=1u l=0.13u   $ 10 mV at 2 uA
xoff1   DUMP           sel0   drain1  VDDA sg13_lv_pmos w=1u l=0.13u
xon2    cascode_source selb1  drain2  VDDA sg13_lv_pmos w=1u l=0.13u
xoff2   DUMP           sel1   drain2  VDDA sg13_lv_pmos w=1u l=0.13u

* cascode
xcascode cascode_drain vbc cascode_source VDDA sg13_lv_pmos w=1u l=0.3u m=1   $ 1/0.3 per enabled unit, Vdsat 0.13 V at ss

* switch quad
xdata_p IOUTP     gp   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=1   $ 0.5/0.13 per enabled unit, Vsg 0.68 V at ss
xdata_n IOUTN     gn   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
xtest   IOUT_TEST tstb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
xpark   DUMP      prkb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=1

* Dummy gates, so that every driver sees a unary cell's load. A dummy's channel sits at VDDA and holds more
* gate charge than a switch's, so two thirds of the missing switches put every driver's gate crossing within
* 4 ps of a unary cell's at each corner.
xdummy_p VDDA gp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=10
xdummy_n VDDA gn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=10

.ends
