.subckt bias VDDA VSSA IREF vbu vbc

* reference
* The reference units sit behind a select switch and a cascode like the array's, at the array's
* density, so they see the Vsd of every array unit.
xreference_unit    reference_drain  vbu  VDDA             VDDA sg13_lv_pmos w=2u l=0.7u m=8    $ 16 of the 20 uA
xreference_select  reference_source VSSA reference_drain  VDDA sg13_lv_pmos w=1u l=0.13u m=8   $ the select pair's on half
xreference_cascode reference_out    vbc  reference_source VDDA sg13_lv_pmos w=1u l=0.3u m=8    $ array cascode density
* With vbu on the cascode's drain, the cascode would get a unit's Vsg less the unit's Vsd, 0.38 V
* less 0.26 V at ff, 1.32 V and 105 C, under its 0.185 V Vdsat. The shift units' current through
* the resistor holds the drain 0.15 to 0.19 V below vbu instead.
xshift_unit     vbu vbu           VDDA VDDA sg13_lv_pmos w=2u l=0.7u m=2   $ unit copies, so IREF still sets the unit current
xshift_resistor vbu reference_out VSSA rppd w=0.5u l=80u                   $ 41 kohm, rppd for its flat temperature coefficient
xpin_resistor   reference_out IREF VSSA rppd w=0.5u l=1.5u                 $ keeps the pad and its wiring off the reference
* Capacitance on IREF lets reference_out lag vbu. vbu's impedance, 3.3 to 4.5 kohm, then peaks at
* 4 to 8 MHz, up to 1.5 times higher with 0.5 pF on the pin and 2.4 times with 2 pF.

* cascode gate
* vbc is one Vsg of a diode below VDDA. The diode has the array cascode's geometry at nine times
* its density, so the unit's Vsd is the difference of the Vsg of like devices, which follows the
* unit's Vdsat over process and temperature.
xcopy_unit     copy_drain  vbu    VDDA        VDDA sg13_lv_pmos w=2u l=0.7u m=9    $ 18 uA, the diode's current
xcopy_select   copy_source VSSA   copy_drain  VDDA sg13_lv_pmos w=1u l=0.13u m=9   $ as in the reference
xcopy_cascode  mirror      vbc    copy_source VDDA sg13_lv_pmos w=1u l=0.3u m=9    $ as in the reference
xmirror_in     mirror      mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=9     $ long for matching
xmirror_out    vbc         mirror VSSA        VSSA sg13_lv_nmos w=1u l=1u m=9     $ one to one
xcascode_diode vbc         vbc    VDDA        VDDA sg13_lv_pmos w=1u l=0.3u m=1   $ 19 uA at tt: unit 42 mV, cascode 49 mV over Vdsat at ss, 1.08 V, 105 C
* A full-scale step kicks vbc through the cascodes' gate capacitance, about 0.8 pF in all, and vbc
* recovers through the diode's 1/gm, 8 to 11 kohm at its 16 to 21 uA.

.ends
