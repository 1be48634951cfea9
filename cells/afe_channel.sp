* Elkwood-AFE channel top level
.subckt afe_channel VDDA VDDB VSS VREF IN_P IN_N OUT VCM TRIM0 TRIM1 TRIM2 TRIM3

* bias servo, trim DAC and VCM
Xbias VDDB VSS VREF idac icm bias_gen
Xdac VDDB VSS idac ibias TRIM0 TRIM1 TRIM2 TRIM3 trim_dac
Xcm VSS icm VCM cm_bias

* core, with its feedback side joined to the output here
Xcore VDDA VSS IN_P IN_N VCM ibias OUT OUT mid_p mid_n afe_core
Xwells VSS mid_p VCM mid_n OUT well_diodes
.ends afe_channel
