* trimdac testbench
vdd vdd 0 {vdd}

* feed the reference from the bias block
* The OTA loads iota with its own tail reference, which the replica tail in the
* bias block mirrors, and its pair gives gm1 for the tracking figure.
isink ibias 0 10u
xbias ibias vcmi iota icmfb idac_source vdd 0 bias
vidac idac_source idac 0
xota vcmi vcmi first_a first_b second_a second_b vbref vbref vbref iota vdd 0 ota
xcmfbload icmfb icmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the first-stage outputs
vouta outa 0 0.6
voutb outb 0 0.6

* drive the trim pins through 1 kOhm
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

xdac outa outb t0 t1 t2 t3 t4 t5 idac vdd 0 trimdac

.control
* read the supply from its source
let supply = @vdd[dc]
setplot const
let ia = vector(64)
let ib = vector(64)
let done = 0

* step through every code
let code = 0
while code < 64
  let b0 = supply * (floor(code / 1) - 2 * floor(code / 2))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  let sink_a = -i(vouta)
  let sink_b = -i(voutb)
  setplot const
  let ia[code] = op1.sink_a
  let ib[code] = op1.sink_b
  let done = done + 1
  destroy op1
  let code = code + 1
end
echo codes simulated: $&done

* reduce the sweep
let diff = ia - ib
let total = ia + ib
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = diff[k + 1] - diff[k]
  let k = k + 1
end
let mean_step = (diff[63] - diff[0]) / 63
let dnl = abs(steps / mean_step - 1)
let total_mean = mean(total)
let step_ua = 1e6 * mean_step
let dnl_max_lsb = vecmax(dnl)
let total_spread_pct = 100 * (vecmax(total) - vecmin(total)) / total_mean
let full_scale_ua = 1e6 * total_mean

* read the pair's gm for the trim span
* The span is the DAC's differential current from code 0 to code 63 over the gm of
* one input device, the OTA input offset that it cancels, doubled at the filter input
* by the network's (C1 + C3) / C3.
op
let gm_pair = @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
setplot const
let gm1 = op1.gm_pair
destroy op1
let trim_span_mv = 1e3 * 2 * abs(diff[63] - diff[0]) / gm1

* move outa at code 63
alter vouta dc = 0.5
op
let sink_low = -i(vouta)
let reference = v(idac)
let source = i(vidac)
setplot const
let low = op1.sink_low
let idac_v = op1.reference
let idac_ua = 1e6 * op1.source
destroy op1
alter vouta dc = 0.75
op
let sink_high = -i(vouta)
setplot const
let high = op1.sink_high
destroy op1
let compliance_pct = 100 * abs(high - low) / ia[63]

* track idac against the pair's gm over temperature
* idac/gm1 sets the step at the OTA input, so its change from 27 C is the
* drift of the correction. The last operating points leave the corner's
* temperature, so they run after every other figure.
let ratio = vector(3)
let point = 0
foreach temperature -40 27 125
  option temp = $temperature
  op
  let point_ratio = i(vidac) / @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
  setplot const
  let ratio[point] = op1.point_ratio
  destroy op1
  let point = point + 1
end
let tracking_pct = 100 * vecmax(abs(ratio / ratio[1] - 1))

if done = 64
  echo step_ua = $&step_ua
  echo dnl_max_lsb = $&dnl_max_lsb
  echo total_spread_pct = $&total_spread_pct
  echo compliance_pct = $&compliance_pct
  echo full_scale_ua = $&full_scale_ua
  echo idac_v = $&idac_v
  echo idac_ua = $&idac_ua
  echo trim_span_mv = $&trim_span_mv
end
if point = 3
  echo tracking_pct = $&tracking_pct
end
.endc
.end
