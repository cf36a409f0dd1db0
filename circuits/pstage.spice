* power stage
.subckt pstage PG NG SW VIN VSS

* high side, 10 um fingers
XMP SW PG VIN VIN sg13_hv_pmos w=12000u l=0.5u ng=1200

* low side, 10 um fingers
XMN SW NG VSS VSS sg13_hv_nmos w=6500u l=0.6u ng=650
.ends pstage
