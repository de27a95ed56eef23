.subckt unary_cell VDDA VSSA vbu vbc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 gp gn tstb prkb IOUTP IOUTN IOUT_TEST DUMP

* fixed units, select pairs tied on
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
xon1    cascode_source VSSA drain1  VDDA sg13_lv_pmos w=1u l=0.13u   $ 10 mV at 2 uA
xoff1   DUMP           VDDA drain1  VDDA sg13_lv_pmos w=1u l=0.13u
xon2    cascode_source VSSA drain2  VDDA sg13_lv_pmos w=1u l=0.13u
xoff2   DUMP           VDDA drain2  VDDA sg13_lv_pmos w=1u l=0.13u
xon3    cascode_source VSSA drain3  VDDA sg13_lv_pmos w=1u l=0.13u
xoff3   DUMP           VDDA drain3  VDDA sg13_lv_pmos w=1u l=0.13u
xon4    cascode_source VSSA drain4  VDDA sg13_lv_pmos w=1u l=0.13u
xoff4   DUMP           VDDA drain4  VDDA sg13_lv_pmos w=1u l=0.13u
xon5    cascode_source VSSA drain5  VDDA sg13_lv_pmos w=1u l=0.13u
xoff5   DUMP           VDDA drain5  VDDA sg13_lv_pmos w=1u l=0.13u
xon6    cascode_source VSSA drain6  VDDA sg13_lv_pmos w=1u l=0.13u
xoff6   DUMP           VDDA drain6  VDDA sg13_lv_pmos w=1u l=0.13u
xon7    cascode_source VSSA drain7  VDDA sg13_lv_pmos w=1u l=0.13u
xoff7   DUMP           VDDA drain7  VDDA sg13_lv_pmos w=1u l=0.13u
xon8    cascode_source VSSA drain8  VDDA sg13_lv_pmos w=1u l=0.13u
xoff8   DUMP           VDDA drain8  VDDA sg13_lv_pmos w=1u l=0.13u
xon9    cascode_source VSSA drain9  VDDA sg13_lv_pmos w=1u l=0.13u
xoff9   DUMP           VDDA drain9  VDDA sg13_lv_pmos w=1u l=0.13u
xon10   cascode_source VSSA drain10 VDDA sg13_lv_pmos w=1u l=0.13u
xoff10  DUMP           VDDA drain10 VDDA sg13_lv_pmos w=1u l=0.13u
xon11   cascode_source VSSA drain11 VDDA sg13_lv_pmos w=1u l=0.13u
xoff11  DUMP           VDDA drain11 VDDA sg13_lv_pmos w=1u l=0.13u
xon12   cascode_source VSSA drain12 VDDA sg13_lv_pmos w=1u l=0.13u
xoff12  DUMP           VDDA drain12 VDDA sg13_lv_pmos w=1u l=0.13u

* selectable units
xunit13 drain13 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit14 drain14 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit15 drain15 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit16 drain16 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit17 drain17 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit18 drain18 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit19 drain19 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xunit20 drain20 vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u
xon13   cascode_source selb0  drain13 VDDA sg13_lv_pmos w=1u l=0.13u
xoff13  DUMP           sel0   drain13 VDDA sg13_lv_pmos w=1u l=0.13u
xon14   cascode_source selb1  drain14 VDDA sg13_lv_pmos w=1u l=0.13u
xoff14  DUMP           sel1   drain14 VDDA sg13_lv_pmos w=1u l=0.13u
xon15   cascode_source selb2  drain15 VDDA sg13_lv_pmos w=1u l=0.13u
xoff15  DUMP           sel2   drain15 VDDA sg13_lv_pmos w=1u l=0.13u
xon16   cascode_source selb3  drain16 VDDA sg13_lv_pmos w=1u l=0.13u
xoff16  DUMP           sel3   drain16 VDDA sg13_lv_pmos w=1u l=0.13u
xon17   cascode_source selb4  drain17 VDDA sg13_lv_pmos w=1u l=0.13u
xoff17  DUMP           sel4   drain17 VDDA sg13_lv_pmos w=1u l=0.13u
xon18   cascode_source selb5  drain18 VDDA sg13_lv_pmos w=1u l=0.13u
xoff18  DUMP           sel5   drain18 VDDA sg13_lv_pmos w=1u l=0.13u
xon19   cascode_source selb6  drain19 VDDA sg13_lv_pmos w=1u l=0.13u
xoff19  DUMP           sel6   drain19 VDDA sg13_lv_pmos w=1u l=0.13u
xon20   cascode_source selb7  drain20 VDDA sg13_lv_pmos w=1u l=0.13u
xoff20  DUMP           sel7   drain20 VDDA sg13_lv_pmos w=1u l=0.13u

* cascode
xcascode cascode_drain vbc cascode_source VDDA sg13_lv_pmos w=1u l=0.3u m=16   $ 1/0.3 per enabled unit, Vdsat 0.13 V at ss

* switch quad
xdata_p IOUTP     gp   cascode_drain VDDA sg13_lv_pmos w=2u l=0.13u m=4   $ 0.5/0.13 per enabled unit in 4 fingers of 2 um as drawn, Vsg 0.66 V at ss
xdata_n IOUTN     gn   cascode_drain VDDA sg13_lv_pmos w=2u l=0.13u m=4
xtest   IOUT_TEST tstb cascode_drain VDDA sg13_lv_pmos w=2u l=0.13u m=4
xpark   DUMP      prkb cascode_drain VDDA sg13_lv_pmos w=2u l=0.13u m=4

.ends
