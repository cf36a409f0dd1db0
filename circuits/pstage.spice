* power stage
.subckt pstage PG NG SW VIN VSS

* The kit gives an instance a bulk and a well resistance of 0.002*ng/w, 200 ohm at 10 um
* fingers whatever their number, and a gate resistance near 35 ohm (NMOS) or 15 ohm (PMOS).
* In one 6.5 mm instance the junction current of a fast SW edge lifts the internal bulk 0.8 V
* past the rail, and the solver then fails on the forward-biased source junction. Both FETs
* are therefore drawn as units through the multiplicity m, which divides those resistances
* by m at no extra model evaluation.

* high side, 120 units of ten 10 um fingers
XMP SW PG VIN VIN sg13_hv_pmos w=100u l=0.5u ng=10 m=120

* low side, 65 units of ten 10 um fingers
XMN SW NG VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10 m=65

* Dead-time clamps. The junction model of the thick-oxide devices turns linear above
* 2 mA, so the body diodes alone let SW swing more than 1 V past the rails while both
* FETs are off (4.7 V and -1.1 V in the reverse bench at tt). A Schottky array on each side carries the inductor current instead, at about
* 0.5 V, with 2000 units of 1360 ohm each.
XSL VSS SW VSS schottky_nbl1 l=1u w=0.3u Nx=50 Ny=40
XSH SW VIN VSS schottky_nbl1 l=1u w=0.3u Nx=50 Ny=40
.ends pstage
