.subckt cs_detect VOUT READY VSS

* divider
xd1 D1 D1 VOUT VOUT sg13_lv_pmos w=0.5u l=10u
xd2 D2 D2 D1 D1 sg13_lv_pmos w=0.5u l=10u
xd3 TAP TAP D2 D2 sg13_lv_pmos w=0.5u l=10u
xd4 D4 D4 TAP TAP sg13_lv_pmos w=0.5u l=10u
xd5 D5 D5 D4 D4 sg13_lv_pmos w=0.5u l=10u
xd6 VSS VSS D5 D5 sg13_lv_pmos w=0.5u l=10u
xc1 VOUT TAP cap_cmim w=10u l=10u
xc2 TAP VSS cap_cmim w=10u l=10u

* starved schmitt inverter
xp1 OUTB D1 VOUT VOUT sg13_lv_pmos w=0.5u l=10u
xp2 PH D1 VOUT VOUT sg13_lv_pmos w=0.5u l=10u
xp3 OUTB READY PH VOUT sg13_lv_pmos w=0.5u l=1u
xn1 OUTB TAP N1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 N1 TAP N2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn3 N2 TAP N3 VSS sg13_lv_nmos w=0.5u l=0.13u
xn4 N3 TAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcb VOUT OUTB cparasitic c=5f

* output inverter
xp4 READY OUTB P4 VOUT sg13_lv_pmos w=0.5u l=1u
xp5 P4 D1 VOUT VOUT sg13_lv_pmos w=0.5u l=10u
xn5 READY OUTB VSS VSS sg13_lv_nmos w=0.5u l=1u
.ends cs_detect
