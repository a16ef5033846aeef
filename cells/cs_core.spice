.include cs_ring.spice
.include cs_phase.spice
.include cs_driver.spice

.subckt cs_core VIN STOP PH1 PH2 VSS
xring VIN STOP CLK VSS cs_ring
xphase VIN CLK STOP P1 P2 VSS cs_phase
xdrive1 VIN P1 PH1 VSS cs_driver
xdrive2 VIN P2 PH2 VSS cs_driver
.ends cs_core
