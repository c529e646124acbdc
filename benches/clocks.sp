clock generator non-overlap, early-to-late skew and current

.param tper=81.38n thalf=40.69n tfirst=20n

* supplies
vdut vddc 0 {vdd}

* clock through 50 ohm, first rising edge at tfirst
vclk clks 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {thalf-0.2n} {tper})
rclk clks clk 50

* bit toggles every cycle, 2 ns into phi1, so that fb1 and fb0 fire in turn
vq sq 0 pulse(0 {vdd} {tfirst+1.9n} 0.2n 0.2n {tper-0.2n} {2*tper})
vqb sqb 0 pulse({vdd} 0 {tfirst+1.9n} 0.2n 0.2n {tper-0.2n} {2*tper})
rq sq q 1k
rqb sqb qb 1k

* released, as after start-up
rrst vddc rst_n 1k

xdut clk rst_n q qb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b vddc 0 ovedsm_clockgen

* loads
* each line's largest charge an edge over its swing in the modulator, tt, ss_cold,
* ss_hot and ff_hot (phase_loads bench), rounded up to 5 ff, as one mim unit
* phi1 95f, phi1b 110f
xl_phi1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
xl_phi1b phi1b 0 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25
* phi1e 70f, phi1eb 35f
xl_phi1e phi1e 0 sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
xl_phi1eb phi1eb 0 sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
* phi2 65f, phi2b 70f
xl_phi2 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=5.54 l=5.54
xl_phi2b phi2b 0 sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
* phi2e 75f, phi2eb 35f
xl_phi2e phi2e 0 sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96
xl_phi2eb phi2eb 0 sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
* fb1 50f, fb1b 80f, fb0 50f, fb0b 80f
xl_fb1 fb1 0 sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
xl_fb1b fb1b 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xl_fb0 fb0 0 sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
xl_fb0b fb0b 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

.control
tran 10p 430n 0 10p

let th = v(vddc)[0]/2
let thalf = 40.69e-9
let tper = 81.38e-9
let tfirst = 20e-9
let tm = time

* active levels
let p1 = ((v(phi1) gt th) + (v(phi1b) lt th) + (v(phi1e) gt th) + (v(phi1eb) lt th)) gt 0
let p2 = ((v(phi2) gt th) + (v(phi2b) lt th) + (v(phi2e) gt th) + (v(phi2eb) lt th)) gt 0
let pf = ((v(fb1) gt th) + (v(fb1b) lt th) + (v(fb0) gt th) + (v(fb0b) lt th)) gt 0

* every gap and skew is taken at each of four cycles, and a signal that does not
* switch in its window counts as a full phase of overlap
let gap_ns = 100
let skew_ns = 100
let fb_gap_ns = 100
let k = 1
while k < 5
  * phi1 to phi2, around the falling clock edge
  let tedge = tfirst + thalf + k*tper
  let w = (tm gt tedge-10e-9) * (tm lt tedge+15e-9)
  let g = (vecmin(tm*w*p2 + 1*(1-w*p2)) - vecmax(tm*w*p1))*1e9
  if vecmax(w*p1) * vecmax(w*p2) = 0
    let g = -thalf*1e9
  end
  if g < gap_ns
    let gap_ns = g
  end

  * exactly the feedback line that the bit selects must fire
  let g = (vecmin(tm*w*pf + 1*(1-w*pf)) - vecmax(tm*w*p1))*1e9
  let qhigh = mean(w*(v(q) gt th)*(tm lt tedge)) gt 0
  let fire1 = vecmax(w*(v(fb1) gt th)*(v(fb1b) lt th))
  let fire0 = vecmax(w*(v(fb0) gt th)*(v(fb0b) lt th))
  if (fire1 ne qhigh) or (fire0 eq qhigh)
    let g = -thalf*1e9
  end
  if g < fb_gap_ns
    let fb_gap_ns = g
  end

  let early = w*(v(phi1e) gt th)
  let late = w*(v(phi1) gt th)
  let earlyb = w*(v(phi1eb) lt th)
  let lateb = w*(v(phi1b) lt th)
  let s1 = vecmax(tm*late) - vecmax(tm*early)
  let s2 = vecmax(tm*lateb) - vecmax(tm*earlyb)
  let g = s1*1e9
  if s2 < s1
    let g = s2*1e9
  end
  if vecmax(early)*vecmax(late)*vecmax(earlyb)*vecmax(lateb) = 0
    let g = -thalf*1e9
  end
  if g < skew_ns
    let skew_ns = g
  end

  * phi2 to phi1, around the rising clock edge
  let tedge = tfirst + k*tper
  let w = (tm gt tedge-10e-9) * (tm lt tedge+15e-9)
  let g = (vecmin(tm*w*p1 + 1*(1-w*p1)) - vecmax(tm*w*p2))*1e9
  if vecmax(w*p1) * vecmax(w*p2) = 0
    let g = -thalf*1e9
  end
  if g < gap_ns
    let gap_ns = g
  end

  let g = (vecmin(tm*w*p1 + 1*(1-w*p1)) - vecmax(tm*w*pf))*1e9
  if g < fb_gap_ns
    let fb_gap_ns = g
  end

  let early = w*(v(phi2e) gt th)
  let late = w*(v(phi2) gt th)
  let earlyb = w*(v(phi2eb) lt th)
  let lateb = w*(v(phi2b) lt th)
  let s1 = vecmax(tm*late) - vecmax(tm*early)
  let s2 = vecmax(tm*lateb) - vecmax(tm*earlyb)
  let g = s1*1e9
  if s2 < s1
    let g = s2*1e9
  end
  if vecmax(early)*vecmax(late)*vecmax(earlyb)*vecmax(lateb) = 0
    let g = -thalf*1e9
  end
  if g < skew_ns
    let skew_ns = g
  end
  let k = k + 1
end

* supply current over two cycles, one of each bit
let wi = (tm ge tfirst+tper) * (tm lt tfirst+3*tper)
let qdd = integ(-i(vdut)*wi)
let clock_current_ua = qdd[length(qdd)-1]/(2*tper)*1e6

print gap_ns
print skew_ns
print fb_gap_ns
print clock_current_ua
.endc

.end
