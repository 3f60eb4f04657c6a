* copies of the first-stage sources at an amplifier's own terminal voltages, whose
* vdss is saved. The drawn amplifier is simulated extracted, one device a finger, so
* its own devices have no fixed names; the copies only sense its nodes
.subckt sources_copy foldp foldn tail lp ln ngate pgate vcmfb vdd
edfp dfp 0 foldp 0 1
edfn dfn 0 foldn 0 1
edt dt 0 tail 0 1
edlp dlp 0 lp 0 1
edln dln 0 ln 0 1
egn gn 0 ngate 0 1
egp gp 0 pgate 0 1
egc gc 0 vcmfb 0 1
xsfp dfp gn 0 0 sg13_hv_nmos w=36.5u l=6u ng=4
xsfn dfn gn 0 0 sg13_hv_nmos w=36.5u l=6u ng=4
xscp dfp gc 0 0 sg13_hv_nmos w=32u l=2u ng=8
xscn dfn gc 0 0 sg13_hv_nmos w=32u l=2u ng=8
xtail dt gp vdd vdd sg13_hv_pmos w=60u l=1u ng=10
xlp dlp gp vdd vdd sg13_hv_pmos w=126.88u l=3u ng=13
xln dln gp vdd vdd sg13_hv_pmos w=126.88u l=3u ng=13
.ends sources_copy
