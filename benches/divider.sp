* SNIPE divider and retime at speed: N stepped through 8..15, restart between ratios
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include blocks/divider.sp
.include blocks/retime.sp

.param fclk=4.6875g period={1/fclk} rtphase=7 rtshift={rtphase/8}
* segments run: segment0 and how many; from and stop in clock periods, the schedule's time at
* this run's start (a period or more before the first segment's start) and this run's length.
* The whole schedule is the default; the divider bench runs it in parts side by side
.param segment0=0 segments=8 from=0 stop=258
.csparam segment0={segment0}
.csparam segments={segments}
.csparam from={from}
.csparam stop={stop}
.csparam tper={period}
.csparam vsup={vdd}

* With the default abstol the kit buffers' extracted RC stalls trap at a 10 fs step, and
* their operating point diverges from the first guess, so the run starts from a supply ramp.
* KLU factors the buffers' RC mesh in half the time of the default solver.
.option noopiter method=trap abstol=1e-10 klu

* supplies, one per block for power
vdd vdd 0 pwl(0 0 100p {vdd})
vddd vddd 0 pwl(0 0 100p {vdd})
vddr vddr 0 pwl(0 0 100p {vdd})
vss vss 0 0

* DCO stand-in: ph0 and the retime phase, parked by run (low) or park (high) as the ring is by hold
vck ck_pwl 0 pulse(0 {vdd} {period/2-15p} 15p 15p {period/2-15p} {period})
vck_rt ck_rt_pwl 0 pulse(0 {vdd} {period/2-15p+rtshift*period} 15p 15p {period/2-15p} {period})
* clock source impedance
rck ck_pwl ck_src {50*rscale}
rck_rt ck_rt_pwl ck_rt_src {50*rscale}
xgate vss vdd ck_src run park ck_gated AO21x1_ASAP7_75t_R
xgate_rt vss vdd ck_rt_src run_rt park_rt ck_rt_gated AO21x1_ASAP7_75t_R
xbuf_ck vss vdd ck_gated clk BUFx4_ASAP7_75t_R
xbuf_rt vss vdd ck_rt_gated ckrt BUFx4_ASAP7_75t_R
xbuf_rep vss vdd ck_gated clkrep BUFx4_ASAP7_75t_R
* run and park switch while the clock rests at the parked level, so their edges never reach
* a block pin and they come from the sources direct
rrun run_src run {50*rscale}
rpark park_src park {50*rscale}
rrun_rt run_rt_src run_rt {50*rscale}
rpark_rt park_rt_src park_rt {50*rscale}

* restart and ratio; restart falls a half period before the first counted edge after a low park,
* and one period before it after a high park
* segment:   0    1    2    3    4    5    6    7
* N:         10   8    15   9    14   11   13   12
* park:      low  high low  high low  high low  high
* periods:   2    2    15   2    2    15   2    2
vrestart restart_src 0 pwl(0 0 {1.25*period} 0 {1.25*period+15p} {vdd} {5*period} {vdd} {5*period+15p} 0
+ {26.25*period} 0 {26.25*period+15p} {vdd} {30.5*period} {vdd} {30.5*period+15p} 0
+ {48.25*period} 0 {48.25*period+15p} {vdd} {65*period} {vdd} {65*period+15p} 0
+ {96.25*period} 0 {96.25*period+15p} {vdd} {100.5*period} {vdd} {100.5*period+15p} 0
+ {120.25*period} 0 {120.25*period+15p} {vdd} {124*period} {vdd} {124*period+15p} 0
+ {153.25*period} 0 {153.25*period+15p} {vdd} {170.5*period} {vdd} {170.5*period+15p} 0
+ {194.25*period} 0 {194.25*period+15p} {vdd} {198*period} {vdd} {198*period+15p} 0
+ {225.25*period} 0 {225.25*period+15p} {vdd} {229.5*period} {vdd} {229.5*period+15p} 0) td={-from*period}
vrun run_src 0 pwl(0 {vdd} {3.25*period} {vdd} {3.25*period+15p} 0 {5.1*period} 0 {5.1*period+15p} {vdd}
+ {28.75*period} {vdd} {28.75*period+15p} 0 {30.5*period} 0 {30.5*period+15p} {vdd}
+ {50.25*period} {vdd} {50.25*period+15p} 0 {65.1*period} 0 {65.1*period+15p} {vdd}
+ {98.75*period} {vdd} {98.75*period+15p} 0 {100.5*period} 0 {100.5*period+15p} {vdd}
+ {122.25*period} {vdd} {122.25*period+15p} 0 {124.1*period} 0 {124.1*period+15p} {vdd}
+ {155.75*period} {vdd} {155.75*period+15p} 0 {170.5*period} 0 {170.5*period+15p} {vdd}
+ {196.25*period} {vdd} {196.25*period+15p} 0 {198.1*period} 0 {198.1*period+15p} {vdd}
+ {227.75*period} {vdd} {227.75*period+15p} 0 {229.5*period} 0 {229.5*period+15p} {vdd}) td={-from*period}
vpark park_src 0 pwl(0 0 {28.75*period} 0 {28.75*period+15p} {vdd} {30.8*period} {vdd} {30.8*period+15p} 0
+ {98.75*period} 0 {98.75*period+15p} {vdd} {100.8*period} {vdd} {100.8*period+15p} 0
+ {155.75*period} 0 {155.75*period+15p} {vdd} {170.8*period} {vdd} {170.8*period+15p} 0
+ {227.75*period} 0 {227.75*period+15p} {vdd} {229.8*period} {vdd} {229.8*period+15p} 0) td={-from*period}
vrun_rt run_rt_src 0 pwl(0 {vdd} {(3.25+rtshift)*period} {vdd} {(3.25+rtshift)*period+15p} 0
+ {(5.1+rtshift)*period} 0 {(5.1+rtshift)*period+15p} {vdd}
+ {(28.75+rtshift)*period} {vdd} {(28.75+rtshift)*period+15p} 0
+ {(30.5+rtshift)*period} 0 {(30.5+rtshift)*period+15p} {vdd}
+ {(50.25+rtshift)*period} {vdd} {(50.25+rtshift)*period+15p} 0
+ {(65.1+rtshift)*period} 0 {(65.1+rtshift)*period+15p} {vdd}
+ {(98.75+rtshift)*period} {vdd} {(98.75+rtshift)*period+15p} 0
+ {(100.5+rtshift)*period} 0 {(100.5+rtshift)*period+15p} {vdd}
+ {(122.25+rtshift)*period} {vdd} {(122.25+rtshift)*period+15p} 0
+ {(124.1+rtshift)*period} 0 {(124.1+rtshift)*period+15p} {vdd}
+ {(155.75+rtshift)*period} {vdd} {(155.75+rtshift)*period+15p} 0
+ {(170.5+rtshift)*period} 0 {(170.5+rtshift)*period+15p} {vdd}
+ {(196.25+rtshift)*period} {vdd} {(196.25+rtshift)*period+15p} 0
+ {(198.1+rtshift)*period} 0 {(198.1+rtshift)*period+15p} {vdd}
+ {(227.75+rtshift)*period} {vdd} {(227.75+rtshift)*period+15p} 0
+ {(229.5+rtshift)*period} 0 {(229.5+rtshift)*period+15p} {vdd}) td={-from*period}
vpark_rt park_rt_src 0 pwl(0 0 {(28.75+rtshift)*period} 0 {(28.75+rtshift)*period+15p} {vdd}
+ {(30.8+rtshift)*period} {vdd} {(30.8+rtshift)*period+15p} 0
+ {(98.75+rtshift)*period} 0 {(98.75+rtshift)*period+15p} {vdd}
+ {(100.8+rtshift)*period} {vdd} {(100.8+rtshift)*period+15p} 0
+ {(155.75+rtshift)*period} 0 {(155.75+rtshift)*period+15p} {vdd}
+ {(170.8+rtshift)*period} {vdd} {(170.8+rtshift)*period+15p} 0
+ {(227.75+rtshift)*period} 0 {(227.75+rtshift)*period+15p} {vdd}
+ {(229.8+rtshift)*period} {vdd} {(229.8+rtshift)*period+15p} 0) td={-from*period}
vn0 n0_src 0 pwl(0 0 {49.25*period} 0 {49.25*period+15p} {vdd} {121.25*period} {vdd} {121.25*period+15p} 0
+ {154.25*period} 0 {154.25*period+15p} {vdd} {226.25*period} {vdd} {226.25*period+15p} 0) td={-from*period}
vn1 n1_src 0 pwl(0 {vdd} {27.25*period} {vdd} {27.25*period+15p} 0 {49.25*period} 0 {49.25*period+15p} {vdd}
+ {97.25*period} {vdd} {97.25*period+15p} 0 {121.25*period} 0 {121.25*period+15p} {vdd}
+ {195.25*period} {vdd} {195.25*period+15p} 0) td={-from*period}
vn2 n2_src 0 pwl(0 0 {49.25*period} 0 {49.25*period+15p} {vdd} {97.25*period} {vdd} {97.25*period+15p} 0
+ {121.25*period} 0 {121.25*period+15p} {vdd} {154.25*period} {vdd} {154.25*period+15p} 0
+ {195.25*period} 0 {195.25*period+15p} {vdd}) td={-from*period}
vn3 n3_src 0 pwl(0 {vdd})
xbuf_restart vss vdd restart_src restart BUFx4_ASAP7_75t_R
* the ratio switches only while restart is high, so it comes from its sources direct
rn0 n0_src n0 {50*rscale}
rn1 n1_src n1 {50*rscale}
rn2 n2_src n2 {50*rscale}
rn3 n3_src n3 {50*rscale}

* blocks under test
xdiv clk n0 n1 n2 n3 restart fb_div clk_sd vddd vss divider
xrt fb_div ckrt fb vddr vss retime
xrep clkrep rep vdd vss snp_div_outrep

* next stages: freqdet on fb_div, pfd_tdc and freqdet on fb, the logic's clock tree on clk_sd
xload_fd vss vdd fb_div load_fd BUFx2_ASAP7_75t_R
xload_pfd vss vdd fb load_pfd BUFx2_ASAP7_75t_R
xload_win vss vdd fb load_win BUFx2_ASAP7_75t_R
xload_sd vss vdd clk_sd load_sd BUFx2_ASAP7_75t_R
xload_rep vss vdd rep load_rep BUFx2_ASAP7_75t_R

* wires between blocks
cw_clk clk vss {1f*cscale*wscale}
cw_ckrt ckrt vss {1f*cscale*wscale}
cw_restart restart vss {1f*cscale*wscale}
cw_n0 n0 vss {1f*cscale*wscale}
cw_n1 n1 vss {1f*cscale*wscale}
cw_n2 n2 vss {1f*cscale*wscale}
cw_n3 n3 vss {1f*cscale*wscale}
cw_fb_div fb_div vss {1f*cscale*wscale}
cw_fb fb vss {1f*cscale*wscale}
cw_clk_sd clk_sd vss {1f*cscale*wscale}
cw_clkrep clkrep vss {1f*cscale*wscale}
cw_rep rep vss {1f*cscale*wscale}


* 120 steps a clock cycle; at 100 the run stopped on a 3e-24 s step at the first retime
* edge after a low park (tt)
.tran 1p {stop*period} 0 {period/120} uic
.control
run
let half = vsup/2
let t = tper
compose ratio values 10 8 15 9 14 11 13 12
compose release values 5 30.5 65 100.5 124 170.5 198 229.5
compose first values 5.5 31.5 65.5 101.5 124.5 171.5 198.5 230.5
compose start values 1 26 48 96 120 153 194 225 255

* rising edges of fb_div and fb, for counts in windows
let points = length(time)
let last = points - 1
let before = points - 2
let stamp = time[1,$&last]
let level = v(fb_div) gt half
let rise_div = level[1,$&last] * (1 - level[0,$&before])
let level = v(fb) gt half
let rise_fb = level[1,$&last] * (1 - level[0,$&before])

let count_errors = 0
let clk_sd_errors = 0
let retime_errors = 0
let replica_errors = 0
let replica_max = 0
let delay_sum = 0
let delay_count = 0
let delay_max = 0
let delay_min = 1
let retime_max = 0
let setup_min = 1
let hold_min = 1
* a run starts a period or more before its first segment and ends three after the next one's start
let j = segment0
let j_end = segment0 + segments
* .csparam gives 193 as 193 + 3e-14
if (from > start[j] - 0.99) or (abs(stop - start[j_end] - 3 + from) > 0.01)
  echo "divider: from $&from or stop $&stop do not fit segments $&segment0 to $&j_end"
  let j = j_end
  let count_errors = -1
end
while j < j_end
  let n = ratio[j]
  let twice = 2*n
  let t_release = (release[j] - from)*t
  let t_start = (start[j] - from)*t
  let t_end = (start[j+1] - from)*t + 3*t

  * no fb_div edge while restart is high, exactly two after release; the window runs into
  * the next restart, so that fb's late edge at ph7 is inside it
  let window = (stamp gt t_start) * (stamp lt t_release)
  let edges = mean(rise_div*window)*length(rise_div)
  if edges > 0.5
    let count_errors = count_errors + 1
  end
  let window = (stamp gt t_release) * (stamp lt t_end)
  let edges = mean(rise_div*window)*length(rise_div)
  if abs(edges - 2) > 0.5
    let count_errors = count_errors + 1
  end
  let edges_fb = mean(rise_fb*window)*length(rise_fb)
  if abs(edges_fb - 2) > 0.5
    let retime_errors = retime_errors + 1
  end

  * fb_div follows the N-th and 2N-th counted clk edge
  let k = 1
  while k < 3
    let edge = -1
    let out = -1
    if k = 1
      meas tran edge when v(clk)=$&half rise=$&n td=$&t_release
    else
      meas tran edge when v(clk)=$&half rise=$&twice td=$&t_release
    end
    meas tran out when v(fb_div)=$&half rise=$&k td=$&t_release
    let delay = out - edge
    let delay_ps = delay*1e12
    echo "segment $&j edge $&k: clk to fb_div $&delay_ps ps"
    if (edge < 0) or (out < 0) or (delay < 0) or (delay > 0.75*t)
      let count_errors = count_errors + 1
    else
      let delay_sum = delay_sum + delay
      let delay_count = delay_count + 1
      if delay > delay_max
        let delay_max = delay
      end
      if delay < delay_min
        let delay_min = delay
      end
    end

    * replica of clk to fb_div on the same edge
    let rep_from = edge - 0.25*t
    let rep_clk = -1
    let rep_out = -1
    meas tran rep_clk when v(clkrep)=$&half rise=1 td=$&rep_from
    meas tran rep_out when v(rep)=$&half rise=1 td=$&rep_clk
    let mismatch = abs(rep_out - rep_clk - delay)
    if (rep_clk < 0) or (rep_out < 0) or (mismatch > 0.25*t)
      let replica_errors = replica_errors + 1
    else
      if mismatch > replica_max
        let replica_max = mismatch
      end
    end

    * retime: first ckrt edge after fb_div rises, and fb after it
    let sample = -1
    let fb_edge = -1
    let div_fall = -1
    meas tran sample when v(ckrt)=$&half rise=1 td=$&out
    meas tran fb_edge when v(fb)=$&half rise=1 td=$&out
    meas tran div_fall when v(fb_div)=$&half fall=1 td=$&out
    let retime_delay = fb_edge - sample
    if (sample < 0) or (fb_edge < 0) or (div_fall < 0) or (retime_delay < 0) or (retime_delay > 0.5*t)
      let retime_errors = retime_errors + 1
    else
      if retime_delay > retime_max
        let retime_max = retime_delay
      end
      if sample - out < setup_min
        let setup_min = sample - out
      end
      if div_fall - sample < hold_min
        let hold_min = div_fall - sample
      end
    end
    let k = k + 1
  end

  * clk_sd: two periods of 4 clk each, a few periods after release
  let t_settled = (first[j] - from)*t + 4*t
  let sd_a = -1
  let sd_b = -1
  meas tran sd_a when v(clk_sd)=$&half rise=1 td=$&t_settled
  meas tran sd_b when v(clk_sd)=$&half rise=3 td=$&t_settled
  if (sd_a < 0) or (sd_b < 0) or (abs(sd_b - sd_a - 8*t) > 0.25*t)
    let clk_sd_errors = clk_sd_errors + 1
  end
  let j = j + 1
end

* power over the first ratio's run after release, in the run that holds it
if segment0 = 0
  let t_from = first[0]*t
  let t_to = t_from + 20*t
  let i_div = 0
  let i_rt = 0
  meas tran i_div avg i(vddd) from=$&t_from to=$&t_to
  meas tran i_rt avg i(vddr) from=$&t_from to=$&t_to
  let divider_power_uw = -i_div*vsup*1e6
  let retime_power_uw = -i_rt*vsup*1e6
end

echo "count_errors = $&count_errors"
echo "clk_sd_errors = $&clk_sd_errors"
echo "retime_errors = $&retime_errors"
echo "replica_errors = $&replica_errors"
* the sum at ten digits, for the mean over runs
let delay_sum_ps = delay_sum*1e12
print delay_count delay_sum_ps
if delay_count > 0
  let clk_to_out_ps = delay_sum/delay_count*1e12
  let clk_to_out_max_ps = delay_max*1e12
  let clk_to_out_min_ps = delay_min*1e12
  echo "clk_to_out_ps = $&clk_to_out_ps"
  echo "clk_to_out_max_ps = $&clk_to_out_max_ps"
  echo "clk_to_out_min_ps = $&clk_to_out_min_ps"
end
if retime_errors = 0
  let retime_delay_ps = retime_max*1e12
  let retime_setup_ps = setup_min*1e12
  let retime_hold_ps = hold_min*1e12
  echo "retime_delay_ps = $&retime_delay_ps"
  echo "retime_setup_ps = $&retime_setup_ps"
  echo "retime_hold_ps = $&retime_hold_ps"
end
if replica_errors = 0
  let replica_error_ps = replica_max*1e12
  echo "replica_error_ps = $&replica_error_ps"
end
if segment0 = 0
  echo "divider_power_uw = $&divider_power_uw"
  echo "retime_power_uw = $&retime_power_uw"
end
.endc
