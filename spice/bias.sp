.subckt bias VDDA VSSA IREF vbu vbc

* reference, ten units behind their cascode
xreference_unit    reference_source vbu VDDA             VDDA sg13_lv_pmos w=2u l=0.7u m=10   $ 20 uA is ten units
xreference_cascode vbu              vbc reference_source VDDA sg13_lv_pmos w=1u l=0.3u m=10   $ array cascode density
* IREF is drawn out of the pin, so vbu sits one Vsg below VDDA and the reference unit
* sees the same Vsd as every array unit behind vbc.
xpin_resistor vbu IREF VSSA rppd w=0.5u l=1.5u   $ keeps the pad and its wiring off vbu

* cascode gate
* A full-scale step kicks vbc through the cascodes' gate capacitance, about 0.8 pF in all, and
* vbc recovers through the diode's 1/gm. At 4 uA that left a 20 ns tail of 0.05 LSB at IOUTP,
* so the branch runs at 16 uA with every device four times as wide, at the same voltages.
xcopy_unit    copy_source vbu    VDDA        VDDA sg13_lv_pmos w=2u l=0.7u m=8   $ 16 uA copy of the reference
xcopy_cascode mirror      vbc    copy_source VDDA sg13_lv_pmos w=1u l=0.3u m=8
xmirror_in    mirror      mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=8     $ long for matching
xmirror_out   vbc         mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=8
* The weak diode puts vbc at VDDA less the unit's Vsd and the cascode's Vsg.
xcascode_diode vbc vbc VDDA VDDA sg13_lv_pmos w=0.5u l=1.2u m=4   $ unit and cascode margins balanced at ss

.ends
