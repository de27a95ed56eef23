.subckt binary4 VDDA VSSA vbu vbc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 gp gn tstb prkb IOUTP IOUTN IOUT_TEST DUMP

* selectable units
xunit1  drain1  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u   $ W*L 1.4 um2 for 2.5% sigma(dI/I) at 27 C
xunit2  drain2  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit3  drain3  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit4  drain4  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit5  drain5  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit6  drain6  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit7  drain7  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit8  drain8  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xon1    cascode_source selb0  drain1  VDDA sg13_lv_pmos w=1u l=0.13u   $ 10 mV at 2 uA
xoff1   DUMP           sel0   drain1  VDDA sg13_lv_pmos w=1u l=0.13u
xon2    cascode_source selb1  drain2  VDDA sg13_lv_pmos w=1u l=0.13u
xoff2   DUMP           sel1   drain2  VDDA sg13_lv_pmos w=1u l=0.13u
xon3    cascode_source selb2  drain3  VDDA sg13_lv_pmos w=1u l=0.13u
xoff3   DUMP           sel2   drain3  VDDA sg13_lv_pmos w=1u l=0.13u
xon4    cascode_source selb3  drain4  VDDA sg13_lv_pmos w=1u l=0.13u
xoff4   DUMP           sel3   drain4  VDDA sg13_lv_pmos w=1u l=0.13u
xon5    cascode_source selb4  drain5  VDDA sg13_lv_pmos w=1u l=0.13u
xoff5   DUMP           sel4   drain5  VDDA sg13_lv_pmos w=1u l=0.13u
xon6    cascode_source selb5  drain6  VDDA sg13_lv_pmos w=1u l=0.13u
xoff6   DUMP           sel5   drain6  VDDA sg13_lv_pmos w=1u l=0.13u
xon7    cascode_source selb6  drain7  VDDA sg13_lv_pmos w=1u l=0.13u
xoff7   DUMP           sel6   drain7  VDDA sg13_lv_pmos w=1u l=0.13u
xon8    cascode_source selb7  drain8  VDDA sg13_lv_pmos w=1u l=0.13u
xoff8   DUMP           sel7   drain8  VDDA sg13_lv_pmos w=1u l=0.13u

* cascode
xcascode cascode_drain vbc cascode_source VDDA sg13_lv_pmos w=1u l=0.3u m=4   $ 1/0.3 per enabled unit, Vdsat 0.13 V at ss

* switch quad
xdata_p IOUTP     gp   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=4   $ 0.5/0.13 per enabled unit, Vsg 0.68 V at ss
xdata_n IOUTN     gn   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=4
xtest   IOUT_TEST tstb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=4
xpark   DUMP      prkb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=4

* Dummy gates, so that every driver sees a unary cell's load. A dummy's channel sits at VDDA and holds more
* gate charge than a switch's, so two thirds of the missing switches put every driver's gate crossing within
* 4 ps of a unary cell's at each corner.
xdummy_p VDDA gp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=8
xdummy_n VDDA gn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=8

.ends
