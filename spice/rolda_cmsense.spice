.subckt rolda_cmsense outp outn vsense vss

* 150 kOhm at w = 0.5 um keeps the body capacitance on vsense small
xrp outp vsense vss rppd w=0.5u l=288u b=0
xrn outn vsense vss rppd w=0.5u l=288u b=0

* about 3 times the capacitance at vsense, so the divider stays flat
xcp outp vsense cap_cmim w=14.2u l=14.2u
xcn outn vsense cap_cmim w=14.2u l=14.2u

.ends rolda_cmsense
