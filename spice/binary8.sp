.subckt binary8 VDDA VSSA vbu vbc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 gp gn tstb prkb IOUTP IOUTN IOUT_TEST DUMP

* selectable units
xunit1  drain1  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u   $ W*L 1.4 um2 for 2.5% sigma(dI/I) at 27 C
xunit2  drain2  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit3  drain3  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit4  drain4  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit5  drain5  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit6  drain6  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit7  drain7  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit8  drain8  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit9  drain9  vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit10 drain10 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit11 drain11 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit12 drain12 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit13 drain13 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit14 drain14 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit15 drain15 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit16 drain16 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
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
xon9    cascode_source selb8  drain9  VDDA sg13_lv_pmos w=1u l=0.13u
xoff9   DUMP           sel8   drain9  VDDA sg13_lv_pmos w=1u l=0.13u
xon10   cascode_source selb9  drain10 VDDA sg13_lv_pmos w=1u l=0.13u
xoff10  DUMP           sel9   drain10 VDDA sg13_lv_pmos w=1u l=0.13u
xon11   cascode_source selb10 drain11 VDDA sg13_lv_pmos w=1u l=0.13u
xoff11  DUMP           sel10  drain11 VDDA sg13_lv_pmos w=1u l=0.13u
xon12   cascode_source selb11 drain12 VDDA sg13_lv_pmos w=1u l=0.13u
xoff12  DUMP           sel11  drain12 VDDA sg13_lv_pmos w=1u l=0.13u
xon13   cascode_source selb12 drain13 VDDA sg13_lv_pmos w=1u l=0.13u
xoff13  DUMP           sel12  drain13 VDDA sg13_lv_pmos w=1u l=0.13u
xon14   cascode_source selb13 drain14 VDDA sg13_lv_pmos w=1u l=0.13u
xoff14  DUMP           sel13  drain14 VDDA sg13_lv_pmos w=1u l=0.13u
xon15   cascode_source selb14 drain15 VDDA sg13_lv_pmos w=1u l=0.13u
xoff15  DUMP           sel14  drain15 VDDA sg13_lv_pmos w=1u l=0.13u
xon16   cascode_source selb15 drain16 VDDA sg13_lv_pmos w=1u l=0.13u
xoff16  DUMP           sel15  drain16 VDDA sg13_lv_pmos w=1u l=0.13u

* cascode
xcascode cascode_drain vbc cascode_source VDDA sg13_lv_pmos w=1u l=0.3u m=8   $ 1/0.3 per enabled unit, Vdsat 0.13 V at ss

* switch quad
xdata_p IOUTP     gp   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=8   $ 0.5/0.13 per enabled unit, Vsg 0.68 V at ss
xdata_n IOUTN     gn   cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=8
xtest   IOUT_TEST tstb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=8
xpark   DUMP      prkb cascode_drain VDDA sg13_lv_pmos w=0.5u l=0.13u m=8

* Dummy gates, so that every driver sees a unary cell's load. A dummy's channel sits at VDDA and holds more
* gate charge than a switch's, so two thirds of the missing switches put every driver's gate crossing within
* 4 ps of a unary cell's at each corner.
xdummy_p VDDA gp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=5
xdummy_n VDDA gn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u m=5

.ends
