* power stage
.subckt pstage PG NG SW VIN VSS

* high side, 10 um fingers
XMP SW PG VIN VIN sg13_hv_pmos w=12000u l=0.5u ng=1200

* low side, 10 um fingers
XMN SW NG VSS VSS sg13_hv_nmos w=6500u l=0.6u ng=650

* Dead-time clamps. The junction model of the thick-oxide devices turns linear above
* 2 mA, so the body diodes alone let SW swing 2 to 3 V past the rails while both FETs
* are off. A Schottky array on each side carries the inductor current instead, at about
* 0.5 V, with 2000 units of 1360 ohm each.
XSL VSS SW VSS schottky_nbl1 l=1u w=0.3u Nx=50 Ny=40
XSH SW VIN VSS schottky_nbl1 l=1u w=0.3u Nx=50 Ny=40
.ends pstage
