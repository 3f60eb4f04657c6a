.subckt rolda_gain inp inn sump sumn outp outn gain2 vdd vss

* select buffer, no static current. g2 and g2b each drive about 0.3 pF of switch
* gates, so both inverters are the same size and give edges of a few ns
xbn1 g2b gain2 vss vss sg13_hv_nmos w=2u l=0.45u ; a few ns into 0.3 pF
xbp1 g2b gain2 vdd vdd sg13_hv_pmos w=4u l=0.4u ; twice the nmos, for even edges
xbn2 g2 g2b vss vss sg13_hv_nmos w=2u l=0.45u ; as xbn1
xbp2 g2 g2b vdd vdd sg13_hv_pmos w=4u l=0.4u ; as xbp1

* rin 9 kOhm for gain -1, with the 1 kOhm source it matches rf, heads cancel
xr1p inp in1p vss rppd w=2u l=69.2u b=0
xr1n inn in1n vss rppd w=2u l=69.2u b=0

* rin 4 kOhm for gain -2, half of rf less the source at tt
xr2p inp in2p vss rppd w=2u l=30.6u b=0
xr2n inn in2n vss rppd w=2u l=30.6u b=0

* rf 10 kOhm
xrfp fbp outp vss rppd w=2u l=76.9u b=0
xrfn fbn outn vss rppd w=2u l=76.9u b=0

* switch units at the summing nodes, about 170 Ohm at tt and 200 Ohm at ss_cold.
* feedback and gain -1 branches take one unit, gain -2 two, so the on-resistance
* scales with each branch and cancels in both ratios. at gain -2 the units carry
* unequal currents and their nonlinearity no longer cancels: units of two thirds
* this width read -99.4 dB THD at ss_cold
xsfpn fbp vdd sumn vss sg13_hv_nmos w=15u l=0.45u ng=3
xsfpp fbp vss sumn vdd sg13_hv_pmos w=30u l=0.4u ng=6
xsfnn fbn vdd sump vss sg13_hv_nmos w=15u l=0.45u ng=3
xsfnp fbn vss sump vdd sg13_hv_pmos w=30u l=0.4u ng=6

xs1pn in1p g2b sumn vss sg13_hv_nmos w=15u l=0.45u ng=3
xs1pp in1p g2 sumn vdd sg13_hv_pmos w=30u l=0.4u ng=6
xs1nn in1n g2b sump vss sg13_hv_nmos w=15u l=0.45u ng=3
xs1np in1n g2 sump vdd sg13_hv_pmos w=30u l=0.4u ng=6

xs2pn1 in2p g2 sumn vss sg13_hv_nmos w=15u l=0.45u ng=3
xs2pp1 in2p g2b sumn vdd sg13_hv_pmos w=30u l=0.4u ng=6
xs2pn2 in2p g2 sumn vss sg13_hv_nmos w=15u l=0.45u ng=3
xs2pp2 in2p g2b sumn vdd sg13_hv_pmos w=30u l=0.4u ng=6
xs2nn1 in2n g2 sump vss sg13_hv_nmos w=15u l=0.45u ng=3
xs2np1 in2n g2b sump vdd sg13_hv_pmos w=30u l=0.4u ng=6
xs2nn2 in2n g2 sump vss sg13_hv_nmos w=15u l=0.45u ng=3
xs2np2 in2n g2b sump vdd sg13_hv_pmos w=30u l=0.4u ng=6

* cf 0.45 pF, about three quarters of rf cf = (rin + 1k) cin with the switches in
* cin. full cancellation gains a few degrees at ff_hot but slows the step at gain -2,
* where rf cf sets the closed-loop pole
xcfp sumn outp cap_cmim w=17.3u l=17.3u
xcfn sump outn cap_cmim w=17.3u l=17.3u

.ends rolda_gain
