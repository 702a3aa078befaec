* ---------------------------------------------------------------------------
* pfd.spice : behavioural phase-frequency detector for loop debugging
* ---------------------------------------------------------------------------

.subckt pfd ref fb rst up upb dn dnb vdd vss
aqin [ref fb rst] [dref dfb drst] pfd_in
aone high pfd_high
aup  high dref low clear qup nqup pfd_flop
adn  high dfb  low clear qdn nqdn pfd_flop
alow low pfd_low
aand [qup qdn] both pfd_delay
aclr [both drst] clear pfd_or
aout [qup nqup qdn nqdn] [up upb dn dnb] pfd_out

.model pfd_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pfd_high  d_pullup
.model pfd_low   d_pulldown
.model pfd_flop  d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
.model pfd_delay d_and rise_delay=150p fall_delay=20p
.model pfd_or    d_or rise_delay=10p fall_delay=10p
.model pfd_out   dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends pfd
