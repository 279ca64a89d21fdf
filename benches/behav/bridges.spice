* shared bridge models for the behavioural blocks
.model behav_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model behav_one d_pullup
.model behav_zero d_pulldown
