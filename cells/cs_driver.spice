.subckt cs_driver VIN A Y VSS

xp1 y1 A VIN VIN sg13_lv_pmos w=0.6u l=0.5u
xn1 y1 A VSS VSS sg13_lv_nmos w=0.15u l=1u

xp2 y2 y1 VIN VIN sg13_lv_pmos w=4u l=0.5u
xn2 y2 y1 VSS VSS sg13_lv_nmos w=0.15u l=1u

xp3 y3 y2 VIN VIN sg13_lv_pmos w=24u l=0.5u ng=4
xn3 y3 y2 VSS VSS sg13_lv_nmos w=0.6u l=1u

xp4 Y y3 VIN VIN sg13_lv_pmos w=150u l=0.5u ng=20
xn4 Y y3 VSS VSS sg13_lv_nmos w=3u l=1u
.ends cs_driver
