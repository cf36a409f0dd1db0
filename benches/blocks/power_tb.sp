power path from the dead-time block to the switching node, fixed duty
.param vdd=1.2 vin=3.3 fsel=0
.param period={100n/(1+fsel)} duty={1.32/vin}
.param tstop=20u twin=5u
.include ../board.spice
.include ../recipe.spice

* run parameters, read back by the control block
VPERIOD par_period 0 {period}
VTSTOP par_tstop 0 {tstop}
VTWIN par_twin 0 {twin}

.include power_path.spice
RLSEN ensrc lsen 1k

* qsrc low, so Q high, for the duty of each period
VQ qsrc 0 pulse({vdd} 0 62n 0.3n 0.3n {period*duty-0.3n} {period})

* board near its operating point and the 150 mA load
VISW sw swb 0
XBOARD swb vout 0 board il0=0.15 vout0=1.2
VLOAD vout load 0
ILOAD load 0 150m

.tran 1n {tstop} 0 {tmax} uic
.save v(par_period) v(par_tstop) v(par_twin) v(q) v(hs) v(ls) v(pg) v(ng) v(sw) v(vout) v(vin) v(vdd) v(vinsrc) v(vddsrc) i(vvin) i(vvdd) i(vload) i(visw)

.control
set num_threads=1
run
rusage all
let period = v(par_period)[0]
let tstop = v(par_tstop)[0]
let twin = v(par_twin)[0]

* run length and accepted points
let tlast = time[length(time)-1]
let completes = tlast gt 0.999*tstop
let points_per_period = length(time)/(tlast/period)
print completes points_per_period

* power over the last whole periods, stored energy counted
let tb = tstop-twin
let pvin = -v(vinsrc)*i(vvin)
let pvdd = -v(vddsrc)*i(vvdd)
let pout = v(vout)*i(vload)
meas tran pin_avg avg pvin from=$&tb to=$&tstop
meas tran pdd_avg avg pvdd from=$&tb to=$&tstop
meas tran pout_avg avg pout from=$&tb to=$&tstop
meas tran il_a find i(visw) at=$&tb
let il_b = i(visw)[length(time)-1]
meas tran vo_a find v(vout) at=$&tb
let vo_b = v(vout)[length(time)-1]
let dstore = (0.5*470e-9*(il_b^2-il_a^2)+0.5*1e-6*(vo_b^2-vo_a^2))/twin
let eff_pct = 100*(pout_avg+dstore)/(pin_avg+pdd_avg)
let pvdd_mw = pdd_avg*1e3
let ploss_mw = (pin_avg+pdd_avg-pout_avg-dstore)*1e3
print eff_pct pvdd_mw ploss_mw
meas tran vout_avg avg v(vout) from=$&tb to=$&tstop
meas tran il_min min i(visw) from=$&tb to=$&tstop

* dead times at the power gates, one period late in the run
let vinf = v(vin)[length(time)-1]
let pgon = vinf-0.7
let ngon = 0.6
let t0 = tstop-3*period
meas tran t_pg_off when v(pg)=$&pgon rise=1 from=$&t0
meas tran t_ng_on when v(ng)=$&ngon rise=1 from=$&t_pg_off
meas tran t_ng_off when v(ng)=$&ngon fall=1 from=$&t_ng_on
meas tran t_pg_on when v(pg)=$&pgon fall=1 from=$&t_ng_off
let dead_hs_off_ns = (t_ng_on-t_pg_off)*1e9
let dead_ls_off_ns = (t_pg_on-t_ng_off)*1e9
print dead_hs_off_ns dead_ls_off_ns

* stress of the power FETs
let pmos_vds = abs(v(vin)-v(sw))
let pmos_vgs = abs(v(vin)-v(pg))
let pmos_vgd = abs(v(sw)-v(pg))
let nmos_vds = abs(v(sw))
let nmos_vgs = abs(v(ng))
let nmos_vgd = abs(v(ng)-v(sw))
meas tran pmos_vds_max max pmos_vds from=1u
meas tran pmos_vgs_max max pmos_vgs from=1u
meas tran pmos_vgd_max max pmos_vgd from=1u
meas tran nmos_vds_max max nmos_vds from=1u
meas tran nmos_vgs_max max nmos_vgs from=1u
meas tran nmos_vgd_max max nmos_vgd from=1u
meas tran sw_max max v(sw) from=1u
meas tran sw_min min v(sw) from=1u
.endc
.end
