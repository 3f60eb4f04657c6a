.subckt rolda_outsw outp outn ota_on ota_onb vdd vss

* about 500 Ohm at 1.4 V
xsn outp ota_onb outn vss sg13_hv_nmos w=10u l=0.45u ng=2
xsp outp ota_on outn vdd sg13_hv_pmos w=20u l=0.4u ng=4

.ends rolda_outsw
