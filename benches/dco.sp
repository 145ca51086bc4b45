SNIPE dco bench: every band at fine 0 and fine 127, phases loaded as in the core

.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include blocks/dco.sp
.include blocks/phbuf.sp

* expected period at fine 127 (tt fit), shorter at fine 0, scaled for the corner and the wire setting
.param period0=104p period_step=5.1p fine0_shorter=0.12
.param speed={(cscale > 1.05 ? 1.6 : (cscale < 0.95 ? 0.65 : 1.0))*(1 + 0.2*(wscale - 1))}
.param settle=0.4 window=3 edge=15p
.csparam period0={period0} period_step={period_step} fine0_shorter={fine0_shorter} speed={speed}
.csparam settle={settle} window={window} edge={edge} supply={vdd}

* ramped supply and uic: the operating point of the full bench does not converge
vsupply vdd 0 pwl(0 0 100p {vdd})

* code and hold sources through a source resistance and kit buffers; the schedule is written below
* without the resistance the buffer's extracted input net is stiff enough to stop the transient
vb0 src_b0 0 pwl(0 0 1 0)
vb1 src_b1 0 pwl(0 0 1 0)
vb2 src_b2 0 pwl(0 0 1 0)
vb3 src_b3 0 pwl(0 0 1 0)
vb4 src_b4 0 pwl(0 0 1 0)
vb5 src_b5 0 pwl(0 0 1 0)
vb6 src_b6 0 pwl(0 0 1 0)
vf src_f 0 pwl(0 0 1 0)
vhold src_hold 0 pwl(0 0 100p {vdd} 400p {vdd} {400p+edge} 0)
Rb0 src_b0 in_b0 {200*rscale}
xbb0 0 vdd in_b0 band0 BUFx4_ASAP7_75t_R
Rb1 src_b1 in_b1 {200*rscale}
xbb1 0 vdd in_b1 band1 BUFx4_ASAP7_75t_R
Rb2 src_b2 in_b2 {200*rscale}
xbb2 0 vdd in_b2 band2 BUFx4_ASAP7_75t_R
Rb3 src_b3 in_b3 {200*rscale}
xbb3 0 vdd in_b3 band3 BUFx4_ASAP7_75t_R
Rb4 src_b4 in_b4 {200*rscale}
xbb4 0 vdd in_b4 band4 BUFx4_ASAP7_75t_R
Rb5 src_b5 in_b5 {200*rscale}
xbb5 0 vdd in_b5 band5 BUFx4_ASAP7_75t_R
Rb6 src_b6 in_b6 {200*rscale}
xbb6 0 vdd in_b6 band6 BUFx4_ASAP7_75t_R
* the fine bits move together in this sweep, so one buffer drives all seven
Rf src_f in_f {200*rscale}
xbf 0 vdd in_f fine BUFx4_ASAP7_75t_R
Rh src_hold in_hold {200*rscale}
xbh 0 vdd in_hold hold BUFx4_ASAP7_75t_R

xdco band0 band1 band2 band3 band4 band5 band6 fine fine fine fine fine fine fine
+ hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco

* every phase: its phbuf and lane load, and the divider and retime clock inputs
xpb0 ph0 phase0 vdd 0 phbuf
xpb1 ph1 phase1 vdd 0 phbuf
xpb2 ph2 phase2 vdd 0 phbuf
xpb3 ph3 phase3 vdd 0 phbuf
xpb4 ph4 phase4 vdd 0 phbuf
xpb5 ph5 phase5 vdd 0 phbuf
xpb6 ph6 phase6 vdd 0 phbuf
xpb7 ph7 phase7 vdd 0 phbuf
Clane0 phase0 0 {200f*cscale}
Clane1 phase1 0 {200f*cscale}
Clane2 phase2 0 {200f*cscale}
Clane3 phase3 0 {200f*cscale}
Clane4 phase4 0 {200f*cscale}
Clane5 phase5 0 {200f*cscale}
Clane6 phase6 0 {200f*cscale}
Clane7 phase7 0 {200f*cscale}
xtd0 ph0 vdd 0 snp_div_dummy
xtd1 ph1 vdd 0 snp_div_dummy
xtd2 ph2 vdd 0 snp_div_dummy
xtd3 ph3 vdd 0 snp_div_dummy
xtd4 ph4 vdd 0 snp_div_dummy
xtd5 ph5 vdd 0 snp_div_dummy
xtd6 ph6 vdd 0 snp_div_dummy
xtd7 ph7 vdd 0 snp_div_dummy
xtr0 ph0 vdd 0 snp_div_rtdummy
xtr1 ph1 vdd 0 snp_div_rtdummy
xtr2 ph2 vdd 0 snp_div_rtdummy
xtr3 ph3 vdd 0 snp_div_rtdummy
xtr4 ph4 vdd 0 snp_div_rtdummy
xtr5 ph5 vdd 0 snp_div_rtdummy
xtr6 ph6 vdd 0 snp_div_rtdummy
xtr7 ph7 vdd 0 snp_div_rtdummy

* wires between blocks
Cw_ph0 ph0 0 {1f*cscale*wscale}
Cw_ph1 ph1 0 {1f*cscale*wscale}
Cw_ph2 ph2 0 {1f*cscale*wscale}
Cw_ph3 ph3 0 {1f*cscale*wscale}
Cw_ph4 ph4 0 {1f*cscale*wscale}
Cw_ph5 ph5 0 {1f*cscale*wscale}
Cw_ph6 ph6 0 {1f*cscale*wscale}
Cw_ph7 ph7 0 {1f*cscale*wscale}
Cw_phase0 phase0 0 {1f*cscale*wscale}
Cw_phase1 phase1 0 {1f*cscale*wscale}
Cw_phase2 phase2 0 {1f*cscale*wscale}
Cw_phase3 phase3 0 {1f*cscale*wscale}
Cw_phase4 phase4 0 {1f*cscale*wscale}
Cw_phase5 phase5 0 {1f*cscale*wscale}
Cw_phase6 phase6 0 {1f*cscale*wscale}
Cw_phase7 phase7 0 {1f*cscale*wscale}
Cw_band0 band0 0 {1f*cscale*wscale}
Cw_band1 band1 0 {1f*cscale*wscale}
Cw_band2 band2 0 {1f*cscale*wscale}
Cw_band3 band3 0 {1f*cscale*wscale}
Cw_band4 band4 0 {1f*cscale*wscale}
Cw_band5 band5 0 {1f*cscale*wscale}
Cw_band6 band6 0 {1f*cscale*wscale}
Cw_fine fine 0 {1f*cscale*wscale}
Cw_hold hold 0 {1f*cscale*wscale}

* KLU: the default solver stalls at the hold release in this deck
.options method=trap klu trtol=2
.control
set num_threads=1
set numdgt=12

* schedule: band b at fine 0 and 127, snake order so that one bit group moves at a time
* each segment lasts settle + window periods of the expected period at this corner
let nseg = 256
let tstart = vector(nseg)
let tfrom = vector(nseg)
let tstop = vector(nseg)
let band = vector(nseg)
let fine = vector(nseg)
let t = 600e-12
let s = 0
while s < nseg
  let b = floor(s/2)
  let band[s] = b
  let fine[s] = 127*(floor((s+1)/2) - 2*floor((s+1)/4))
  let expect = (period0 + period_step*b)*speed
  if fine[s] = 0
    let expect = expect*(1 - fine0_shorter*(1 - b/127))
  end
  let tstart[s] = t
  let tfrom[s] = t + settle*expect
  let t = t + (settle + window)*expect
  let tstop[s] = t
  let s = s + 1
end
let tend = t + 20e-12

* one pwl per band bit and one for the fine code: an edge at each segment start where it changes
let bit = 0
foreach source vb0 vb1 vb2 vb3 vb4 vb5 vb6 vf
  let points = vector(4*nseg + 4)
  let points[0] = 0
  let points[1] = 0
  let n = 2
  let level = 0
  let s = 0
  while s < nseg
    if bit < 7
      let code = band[s]
      let weight = 2^bit
    else
      let code = fine[s]
      let weight = 1
    end
    let want = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    if want ne level
      let points[n] = tstart[s]
      let points[n+1] = level
      let points[n+2] = tstart[s] + edge
      let points[n+3] = want
      let n = n + 4
      let level = want
    end
    let s = s + 1
  end
  let points[n] = tend + 1e-9
  let points[n+1] = level
  let used = points[0,n+1]
  alter $source pwl = used
  let bit = bit + 1
end

tran 1p $&tend 0 20p uic
wrdata dco_ph0.txt v(ph0)

setplot new
let seg_start = tstart
let seg_from = tfrom
let seg_to = tstop
let seg_band = band
let seg_fine = fine
wrdata dco_segments.txt seg_from seg_to seg_band seg_fine
.endc
.end
