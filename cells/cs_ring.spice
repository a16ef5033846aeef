.subckt cs_ring VIN STOP CLK VSS

* stage 1
xp1a n1p n5 VIN VIN sg13_lv_pmos w=0.8u l=1u
xp1b n1 n5 n1p VIN sg13_lv_pmos w=0.8u l=1u
xn1b n1 n5 n1n VSS sg13_lv_nmos w=0.15u l=12u
xn1a n1n n5 VSS VSS sg13_lv_nmos w=0.15u l=12u

* stage 2
xp2a n2p n1 VIN VIN sg13_lv_pmos w=0.8u l=1u
xp2b n2 n1 n2p VIN sg13_lv_pmos w=0.8u l=1u
xn2b n2 n1 n2n VSS sg13_lv_nmos w=0.15u l=12u
xn2a n2n n1 VSS VSS sg13_lv_nmos w=0.15u l=12u

* stage 3
xp3a n3p n2 VIN VIN sg13_lv_pmos w=0.8u l=1u
xp3b n3 n2 n3p VIN sg13_lv_pmos w=0.8u l=1u
xn3b n3 n2 n3n VSS sg13_lv_nmos w=0.15u l=12u
xn3a n3n n2 VSS VSS sg13_lv_nmos w=0.15u l=12u

* stage 4
xp4a n4p n3 VIN VIN sg13_lv_pmos w=0.8u l=1u
xp4b n4 n3 n4p VIN sg13_lv_pmos w=0.8u l=1u
xn4b n4 n3 n4n VSS sg13_lv_nmos w=0.15u l=12u
xn4a n4n n3 VSS VSS sg13_lv_nmos w=0.15u l=12u

* stage 5, stopped stage
xp5a n5p n4 VIN VIN sg13_lv_pmos w=0.24u l=1u
xp5b n5 n4 n5p VIN sg13_lv_pmos w=0.24u l=1u
xn5b n5 n4 n5n VSS sg13_lv_nmos w=0.15u l=12u
xn5a n5n n4 VSS VSS sg13_lv_nmos w=0.15u l=12u
xstop n5 STOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clock buffer
xpb CLK n3 VIN VIN sg13_lv_pmos w=0.8u l=1u
xnb CLK n3 VSS VSS sg13_lv_nmos w=0.15u l=12u
.ends cs_ring
