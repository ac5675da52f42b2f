.subckt biax_rx rxp rxn vrail vref vss clk dout rail_ok test_en scan_en scan_in scan_out

* tuning
xtuning rxp rxn tuning

* power
xrectifier rxp rxn vrect vss rectifier
xclamp vrect vref vss vrect rail_up clamp
xbias vrect vss nbias bias
xldo vrect vref vrail vss nbias rail_up vrail rearm ldo
xpor vrail vrect vref vss test_en rail_ok rail_up rearm por

* data
xsense rxp rxn inp inn clk rail_ok vref dout vrail vss sense_amp
xinjector inj_p inj_n inp inn vrail vss injector
xlogic clk dout rail_ok test_en scan_en scan_in scan_out inj_p inj_n vrail vss biax_logic

* wire loads
c1 vrect vss 40f
c2 vrail vss 40f
c3 rail_ok vss 15f
c4 clk vss 10f
c5 dout vss 10f
c6 inj_p vss 5f
c7 inj_n vss 5f
c8 vref vss 20f
c9 rearm vss 10f
.ends
