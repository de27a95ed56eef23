.subckt bias VDDA VSSA IREF vbu vbc

* reference, ten units behind their cascode
xreference_unit    reference_source vbu VDDA             VDDA sg13_lv_pmos w=2u l=0.7u m=10   $ 20 uA is ten units
xreference_cascode vbu              vbc reference_source VDDA sg13_lv_pmos w=1u l=0.3u m=10   $ array cascode density
* IREF is drawn out of the pin, so vbu sits one Vsg below VDDA and the reference unit
* sees the same Vsd as every array unit behind vbc.
xpin_resistor vbu IREF VSSA rppd w=0.5u l=1.5u   $ keeps the pad and its wiring off vbu

* cascode gate
xcopy_unit    copy_source vbu    VDDA        VDDA sg13_lv_pmos w=2u l=0.7u m=2   $ 4 uA copy of the reference
xcopy_cascode mirror      vbc    copy_source VDDA sg13_lv_pmos w=1u l=0.3u m=2
xmirror_in    mirror      mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=2     $ long for matching
xmirror_out   vbc         mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=2
* The weak diode puts vbc at VDDA less the unit's Vsd and the cascode's Vsg.
xcascode_diode vbc vbc VDDA VDDA sg13_lv_pmos w=0.5u l=1.2u   $ unit and cascode margins balanced at ss

.ends
