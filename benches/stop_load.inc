* the stop gates of cs_core (xring.xstop, xphase.xn1s, xn2s, xp1s, xp2s) on READY, core unpowered
xls1 0 ready 0 0 sg13_lv_nmos w=0.3u l=0.13u
xls2 0 ready 0 0 sg13_lv_nmos w=0.3u l=0.13u
xls3 0 ready 0 0 sg13_lv_nmos w=0.3u l=0.13u
xls4 0 ready 0 0 sg13_lv_pmos w=0.8u l=0.5u
xls5 0 ready 0 0 sg13_lv_pmos w=0.8u l=0.5u
