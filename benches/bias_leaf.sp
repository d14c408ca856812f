* bias testbench, leaf alone
vdd vdd 0 pwl(0 0 1u {vdd})

* sink ibias with a cascoded NMOS mirror
iref 0 sink_gate 10u
vsinkcas sink_cascode 0 0.9
xsinkrefc sink_gate sink_cascode sink_ref_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkref sink_ref_mid sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkc ibias sink_cascode sink_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink sink_mid sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

xdut ibias vcmi iota icmfb idac vdd 0 bias

* load iota with the OTA's tail reference
xiotaload iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load icmfb with the CMFB diode
xcmfbload icmfb icmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load idac with a diode in place of the trim DAC
* Its 16 reference units in parallel have W = 8 at L = 16, close to this one
* device, so idac stays near the level that the DAC sets.
xdacload idac idac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pump vcmi with a cross-switched 1 pF capacitor
* Each phase edge swaps the plates between vcmi and 0.9 V, so every 50 ns
* about 0.9 pC lands on vcmi, as in the whole-filter bias bench.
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
save v(vcmi)

* start from zero with the supply ramp
tran 0.25n 3u uic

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
let vcmi_v = mean(pre)
let vcmi_recover_mv = 1e3 * vecmax(abs(post - vcmi_v))
if count eq 20
  echo vcmi_v = $&vcmi_v
  echo vcmi_recover_mv = $&vcmi_recover_mv
end
.endc
.end
