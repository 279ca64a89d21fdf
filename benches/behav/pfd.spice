.subckt pfd ref fb rst up upb dn dnb late vdd vss
ain [ref fb rst] [dref dfb drst] behav_adc
aone one behav_one
azero zero behav_zero
aup one dref zero clear dup dupb flop
adn one dfb zero clear ddn ddnb flop
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=20p fall_delay=20p)

* reset delay of 250 ps
aboth [dup ddn] both and_reset
.model and_reset d_and(rise_delay=250p fall_delay=20p)
aclear [both drst] clear or_fast
.model or_fast d_or(rise_delay=1p fall_delay=1p)

* late: up or dn still high after 1 ns
aupd dup upd delay_late
adnd ddn dnd delay_late
.model delay_late d_buffer(rise_delay=1n fall_delay=1p)
aupl [dup upd] upl and_fast
adnl [ddn dnd] dnl and_fast
.model and_fast d_and(rise_delay=1p fall_delay=1p)
alate [upl dnl] dlate or_fast
aout [dup dupb ddn ddnb dlate] [up upb dn dnb late] behav_dac
.ends pfd
