.subckt rolda_gain inp inn sump sumn outp outn vss

* rin 9 kOhm, with the 1 kOhm source it matches rf, heads cancel
xrip inp sumn vss rppd w=2u l=69.2u b=0
xrin inn sump vss rppd w=2u l=69.2u b=0

* rf 10 kOhm
xrfp sumn outp vss rppd w=2u l=76.9u b=0
xrfn sump outn vss rppd w=2u l=76.9u b=0

* cf cancels the summing-node pole, rf cf = (rin + 1k) cin
xcfp sumn outp cap_cmim w=12.9u l=12.9u
xcfn sump outn cap_cmim w=12.9u l=12.9u

.ends rolda_gain
