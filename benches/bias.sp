* bias testbench
vdd vdd 0 pwl(0 0 1u {vdd})
vsupply vdd vdd_bias 0

* sink ibias with a cascoded NMOS mirror
iref 0 sink_gate 10u
vsinkcas sink_cascode 0 0.9
xsinkrefc sink_gate sink_cascode sink_ref_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkref sink_ref_mid sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkc ibias sink_cascode sink_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink sink_mid sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

xdut ibias vcmi iota icmfb idac vdd_bias 0 bias

* load iota with the OTA's tail reference
* The replica tail that sets idac mirrors this gate, so the load copies the
* OTA's own diode.
viota iota_load iota 0
xiotaload iota_load iota_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load icmfb with the CMFB diode
vicmfb icmfb icmfb_load 0
xcmfbload icmfb_load icmfb_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load idac with the trim DAC at code 32
vidac idac idac_load 0
vouta outa 0 0.6
voutb outb 0 0.6
vtrimlow trim_low 0 0
vtrimhigh trim_high 0 {vdd}
xdac outa outb trim_low trim_low trim_low trim_low trim_low trim_high idac_load vdd 0 trimdac

* pump vcmi with a cross-switched 1 pF capacitor
* Each phase edge swaps the plates between vcmi and 0.9 V, so every 50 ns
* 2 x 1 pF x (0.9 V - vcmi), about 0.9 pC, lands on vcmi (18 uA on average).
* The 0.9 V side uses LVT gates because a plain gate at 0.9 V is nearly off
* at ss and -40 C.
vhigh high_source 0 0.9
rhigh high_source high 50
vphase1 phase1_source 0 pulse(0 {vdd} 2n 1n 1n 47n 100n)
vphase1b phase1b_source 0 pulse({vdd} 0 2n 1n 1n 47n 100n)
vphase2 phase2_source 0 pulse(0 {vdd} 52n 1n 1n 47n 100n)
vphase2b phase2b_source 0 pulse({vdd} 0 52n 1n 1n 47n 100n)
rphase1 phase1_source phase1 100
rphase1b phase1b_source phase1b 100
rphase2 phase2_source phase2 100
rphase2b phase2b_source phase2b 100
xpump plate_p plate_q sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
xs1n plate_p phase1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p plate_p phase1b vcmi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n plate_q phase1 high 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2p plate_q phase1b high vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3n plate_q phase2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p plate_q phase2b vcmi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4n plate_p phase2 high 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs4p plate_p phase2b high vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(vcmi) i(vsupply) i(viota) i(vicmfb) i(vidac) i(vhigh)

* start from zero with the supply ramp
tran 0.25n 3u uic
let tran_ok = length(time) gt 1000

* sample the 20 dumps after 2 us
* A dump starts as a vcmi switch closes, 2 ns into each 50 ns half period.
let count = 0
let pre = vector(20)
let post = vector(20)
let k = 0
while k < 20
  let t_dump = 2.002e-6 + k * 50e-9
  let t_pre = t_dump - 0.5e-9
  let t_post = t_dump + 40e-9
  let vpre = -1
  let vpost = -1
  meas tran vpre find v(vcmi) at=$&t_pre > /dev/null
  meas tran vpost find v(vcmi) at=$&t_post > /dev/null
  if vpre gt 0
    if vpost gt 0
      let pre[count] = vpre
      let post[count] = vpost
      let count = count + 1
    end
  end
  let k = k + 1
end
echo dumps sampled: $&count

* reduce the dumps
let level = mean(pre)
let vcmi_v = level
let vcmi_recover_mv = 1e3 * vecmax(abs(post - level))
let vpeak = -1
meas tran vpeak max v(vcmi) from=2u to=3u > /dev/null
let vcmi_peak_mv = 1e3 * (vpeak - level)

* find when vcmi settles after the ramp
* The pre-dump level is checked every 50 ns from 0.5 us, and start_us is the
* first check after which vcmi stays within 5 mV of its final level.
let last_out = -1
let k = 0
while k < 50
  let t_check = 0.5015e-6 + k * 50e-9
  let vcheck = -1
  meas tran vcheck find v(vcmi) at=$&t_check > /dev/null
  if abs(vcheck - level) gt 5e-3
    let last_out = k
  end
  let k = k + 1
end
let start_us = 1e6 * (0.5015e-6 + (last_out + 1) * 50e-9)

* average the currents over the last microsecond
* The supply figure keeps the 10 uA that the reference draws through ibias
* and leaves out the icmfb and idac currents handed to the load.
let i_supply = -1
let i_iota = -1
let i_cmfb = -1
let i_dac = -1
let i_pump = 1
meas tran i_supply avg i(vsupply) from=2u to=3u > /dev/null
meas tran i_iota avg i(viota) from=2u to=3u > /dev/null
meas tran i_cmfb avg i(vicmfb) from=2u to=3u > /dev/null
meas tran i_dac avg i(vidac) from=2u to=3u > /dev/null
meas tran i_pump avg i(vhigh) from=2u to=3u > /dev/null
let iota_ua = 1e6 * i_iota
let icmfb_ua = 1e6 * i_cmfb
let idac_ua = 1e6 * i_dac
let supply_ua = 1e6 * (i_supply - i_cmfb - i_dac)
let pump_ua = -1e6 * i_pump
let currents_ok = (i_supply gt 0) and (i_iota gt 0) and (i_cmfb gt 0) and (i_dac gt 0) and (i_pump lt 0)
let figures_ok = tran_ok and (count eq 20) and (vpeak gt 0)
setplot const
let vcmi_v = tran1.vcmi_v
let vcmi_recover_mv = tran1.vcmi_recover_mv
let start_us = tran1.start_us
let vcmi_peak_mv = tran1.vcmi_peak_mv
let iota_ua = tran1.iota_ua
let icmfb_ua = tran1.icmfb_ua
let idac_ua = tran1.idac_ua
let supply_ua = tran1.supply_ua
let pump_ua = tran1.pump_ua
let currents_ok = tran1.currents_ok
let figures_ok = tran1.figures_ok

* sweep the supply over its range
* The pump is idle in this sweep, and the point at the corner supply gives
* the unloaded vcmi level seen while the clock is stopped.
let corner_vdd = @vtrimhigh[dc]
dc vdd 1.62 1.98 0.18
let iota_dvdd_pct = 100 * (i(viota)[2] - i(viota)[0]) / i(viota)[1]
let icmfb_dvdd_pct = 100 * (i(vicmfb)[2] - i(vicmfb)[0]) / i(vicmfb)[1]
let idac_dvdd_pct = 100 * (i(vidac)[2] - i(vidac)[0]) / i(vidac)[1]
let vcmi_dvdd_mv = 1e3 * (v(vcmi)[2] - v(vcmi)[0])
let corner_index = floor((corner_vdd - 1.62) / 0.18 + 0.5)
let vcmi_idle_v = v(vcmi)[corner_index]
let sweep_ok = length(v(vcmi)) eq 3
setplot const
let iota_dvdd_pct = dc1.iota_dvdd_pct
let icmfb_dvdd_pct = dc1.icmfb_dvdd_pct
let idac_dvdd_pct = dc1.idac_dvdd_pct
let vcmi_dvdd_mv = dc1.vcmi_dvdd_mv
let vcmi_idle_v = dc1.vcmi_idle_v
let sweep_ok = dc1.sweep_ok

if figures_ok
  echo vcmi_v = $&vcmi_v
  echo vcmi_recover_mv = $&vcmi_recover_mv
  echo vcmi_peak_mv = $&vcmi_peak_mv
  echo start_us = $&start_us
end
if currents_ok
  echo iota_ua = $&iota_ua
  echo icmfb_ua = $&icmfb_ua
  echo idac_ua = $&idac_ua
  echo supply_ua = $&supply_ua
  echo pump_ua = $&pump_ua
end
if sweep_ok
  echo iota_dvdd_pct = $&iota_dvdd_pct
  echo icmfb_dvdd_pct = $&icmfb_dvdd_pct
  echo idac_dvdd_pct = $&idac_dvdd_pct
  echo vcmi_dvdd_mv = $&vcmi_dvdd_mv
  echo vcmi_idle_v = $&vcmi_idle_v
end
.endc
.end
