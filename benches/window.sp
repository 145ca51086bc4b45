SNIPE freqdet, window mode
* fb stands for the retime flop's output, driven here by a kit buffer
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include blocks/freqdet.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref at 312.5 MHz
Vref ref_src 0 pwl(
+ 0p 0 1000p 0 1015p {vdd} 2600p {vdd} 2615p 0 4200p 0 4215p {vdd} 5800p {vdd} 5815p 0 7400p 0
+ 7415p {vdd} 9000p {vdd} 9015p 0 10600p 0 10615p {vdd} 12200p {vdd} 12215p 0 13800p 0 13815p {vdd}
+ 15400p {vdd} 15415p 0 17000p 0 17015p {vdd} 18600p {vdd} 18615p 0 20200p 0 20215p {vdd}
+ 21800p {vdd} 21815p 0 23400p 0 23415p {vdd} 25000p {vdd} 25015p 0 26600p 0 26615p {vdd}
+ 28200p {vdd} 28215p 0 29800p 0 29815p {vdd} 31400p {vdd} 31415p 0 33000p 0 33015p {vdd}
+ 34600p {vdd} 34615p 0 36200p 0 36215p {vdd} 37800p {vdd} 37815p 0 39400p 0 39415p {vdd}
+ 41000p {vdd} 41015p 0 42600p 0 42615p {vdd} 44200p {vdd} 44215p 0 45800p 0 45815p {vdd}
+ 47400p {vdd} 47415p 0 49000p 0 49015p {vdd} 50600p {vdd} 50615p 0 52200p 0 52215p {vdd}
+ 53800p {vdd} 53815p 0 55400p 0 55415p {vdd} 57000p {vdd} 57015p 0 58600p 0 58615p {vdd}
+ 60200p {vdd} 60215p 0 61800p 0 61815p {vdd} 63400p {vdd} 63415p 0 65000p 0 65015p {vdd}
+ 66600p {vdd} 66615p 0 68200p 0 68215p {vdd} 69800p {vdd} 69815p 0 71400p 0 71415p {vdd}
+ 73000p {vdd} 73015p 0 74600p 0 74615p {vdd} 76200p {vdd} 76215p 0 77800p 0 77815p {vdd}
+ 79400p {vdd} 79415p 0 81000p 0 81015p {vdd} 82600p {vdd} 82615p 0 84200p 0 84215p {vdd}
+ 85800p {vdd} 85815p 0 87400p 0 87415p {vdd} 89000p {vdd} 89015p 0 90600p 0 90615p {vdd}
+ 92200p {vdd} 92215p 0 93800p 0 93815p {vdd} 95400p {vdd} 95415p 0 97000p 0 97015p {vdd}
+ 98600p {vdd} 98615p 0 100200p 0 100215p {vdd} 101800p {vdd} 101815p 0 103400p 0 103415p {vdd}
+ 105000p {vdd} 105015p 0 106600p 0 106615p {vdd} 108200p {vdd} 108215p 0 109800p 0 109815p {vdd}
+ 111400p {vdd} 111415p 0 113000p 0 113015p {vdd} 114600p {vdd} 114615p 0 116200p 0 116215p {vdd}
+ 117800p {vdd} 117815p 0 119400p 0 119415p {vdd} 121000p {vdd} 121015p 0 122600p 0 122615p {vdd}
+ 124200p {vdd} 124215p 0 125800p 0 125815p {vdd} 127400p {vdd} 127415p 0 129000p 0 129015p {vdd}
+ 130600p {vdd} 130615p 0 132200p 0 132215p {vdd} 133800p {vdd} 133815p 0 135400p 0 135415p {vdd}
+ 137000p {vdd} 137015p 0 138600p 0 138615p {vdd} 140200p {vdd} 140215p 0 141800p 0 141815p {vdd}
+ 143400p {vdd} 143415p 0 145000p 0 145015p {vdd} 146600p {vdd} 146615p 0 148200p 0 148215p {vdd}
+ 149800p {vdd} 149815p 0 151400p 0 151415p {vdd} 153000p {vdd} 153015p 0)
xbref vss vdd ref_src ref BUFx4_ASAP7_75t_R

* fb: two settling cycles far out, then one placement a cycle
Vfb fb_src 0 pwl(
+ 0p 0 1800p 0 1815p {vdd} 2200p {vdd} 2215p 0 5000p 0 5015p {vdd} 5400p {vdd} 5415p 0 7400p 0
+ 7415p {vdd} 8600p {vdd} 8615p 0 10630p 0 10645p {vdd} 11800p {vdd} 11815p 0 13770p 0 13785p {vdd}
+ 15000p {vdd} 15015p 0 17050p 0 17065p {vdd} 18200p {vdd} 18215p 0 20150p 0 20165p {vdd}
+ 21400p {vdd} 21415p 0 23340p 0 23355p {vdd} 24600p {vdd} 24615p 0 26542p 0 26557p {vdd}
+ 27800p {vdd} 27815p 0 29744p 0 29759p {vdd} 31000p {vdd} 31015p 0 32946p 0 32961p {vdd}
+ 34200p {vdd} 34215p 0 36148p 0 36163p {vdd} 37400p {vdd} 37415p 0 39350p 0 39365p {vdd}
+ 40600p {vdd} 40615p 0 42552p 0 42567p {vdd} 43800p {vdd} 43815p 0 45754p 0 45769p {vdd}
+ 47000p {vdd} 47015p 0 48956p 0 48971p {vdd} 50200p {vdd} 50215p 0 52158p 0 52173p {vdd}
+ 53400p {vdd} 53415p 0 55360p 0 55375p {vdd} 56600p {vdd} 56615p 0 58562p 0 58577p {vdd}
+ 59800p {vdd} 59815p 0 61764p 0 61779p {vdd} 63000p {vdd} 63015p 0 64966p 0 64981p {vdd}
+ 66200p {vdd} 66215p 0 68168p 0 68183p {vdd} 69400p {vdd} 69415p 0 71370p 0 71385p {vdd}
+ 72600p {vdd} 72615p 0 74572p 0 74587p {vdd} 75800p {vdd} 75815p 0 77774p 0 77789p {vdd}
+ 79000p {vdd} 79015p 0 80976p 0 80991p {vdd} 82200p {vdd} 82215p 0 84178p 0 84193p {vdd}
+ 85400p {vdd} 85415p 0 87422p 0 87437p {vdd} 88600p {vdd} 88615p 0 90624p 0 90639p {vdd}
+ 91800p {vdd} 91815p 0 93826p 0 93841p {vdd} 95000p {vdd} 95015p 0 97028p 0 97043p {vdd}
+ 98200p {vdd} 98215p 0 100230p 0 100245p {vdd} 101400p {vdd} 101415p 0 103432p 0 103447p {vdd}
+ 104600p {vdd} 104615p 0 106634p 0 106649p {vdd} 107800p {vdd} 107815p 0 109836p 0 109851p {vdd}
+ 111000p {vdd} 111015p 0 113038p 0 113053p {vdd} 114200p {vdd} 114215p 0 116240p 0 116255p {vdd}
+ 117400p {vdd} 117415p 0 119442p 0 119457p {vdd} 120600p {vdd} 120615p 0 122644p 0 122659p {vdd}
+ 123800p {vdd} 123815p 0 125846p 0 125861p {vdd} 127000p {vdd} 127015p 0 129048p 0 129063p {vdd}
+ 130200p {vdd} 130215p 0 132250p 0 132265p {vdd} 133400p {vdd} 133415p 0 135452p 0 135467p {vdd}
+ 136600p {vdd} 136615p 0 138654p 0 138669p {vdd} 139800p {vdd} 139815p 0 141856p 0 141871p {vdd}
+ 143000p {vdd} 143015p 0 145058p 0 145073p {vdd} 146200p {vdd} 146215p 0 148260p 0 148275p {vdd}
+ 149400p {vdd} 149415p 0)
xbfb vss vdd fb_src fb BUFx4_ASAP7_75t_R

* controls: window mode, no arm, divider output idle
Vmode mode_src 0 {vdd}
xbmode vss vdd mode_src mode BUFx4_ASAP7_75t_R
Varm arm_src 0 0
xbarm vss vdd arm_src arm BUFx4_ASAP7_75t_R
Vfbdiv fbdiv_src 0 0
xbfbdiv vss vdd fbdiv_src fb_div BUFx4_ASAP7_75t_R

xdut ref fb_div fb arm mode restart hold fast in_window valid vdd vss freqdet

* loads: the logic's input flops at their Liberty D-pin capacitance, and the
* gates of the divider's restart input and the dco's hold pair
Cl_fast fast vss {0.56f*cscale}
Cl_in_window in_window vss {0.56f*cscale}
Cl_valid valid vss {0.56f*cscale}
Cl_restart restart vss {1.5f*cscale}
Cl_hold hold vss {6.5f*cscale}
Cw_ref ref vss {1f*cscale*wscale}
Cw_fb fb vss {1f*cscale*wscale}
Cw_fast fast vss {1f*cscale*wscale}
Cw_in_window in_window vss {1f*cscale*wscale}
Cw_valid valid vss {1f*cscale*wscale}

.options method=trap abstol=1e-10 xmu=0.45
.control
tran 1p 151.8n 0 4p uic

* placements at the pins, in ps, and what the logic samples on the falling ref edge
meas tran supply find v(vdd) at=1n
let vhalf = supply / 2
let offset = vector(45)
let inside = vector(45) * 0
let valid_low = 0
let n = 0
while n < 45
  let t_ref = 1.0000e-09 + (n + 2) * 3.2000e-09
  let t_from = t_ref - 150e-12
  let t_sample = t_ref + 1.5500e-09
  meas tran t_ref_pin when v(ref)=$&vhalf rise=1 td=$&t_from
  meas tran t_fb_pin when v(fb)=$&vhalf rise=1 td=$&t_from
  meas tran level find v(in_window) at=$&t_sample
  meas tran level_valid find v(valid) at=$&t_sample
  let offset[n] = (t_fb_pin - t_ref_pin) * 1e12
  if level > vhalf
    let inside[n] = 1
  end
  let shown = offset[n]
  let seen = inside[n]
  echo "fb at $&shown ps: inside $&seen"
  if level_valid < vhalf
    let valid_low = valid_low + 1
  end
  let n = n + 1
end

* the five placements of the window test
compose expect values 1 1 1 0 0
let window_errors = valid_low
let k = 0
while k < 5
  if inside[k] <> expect[k]
    let window_errors = window_errors + 1
  end
  let k = k + 1
end

* window edges from the sweeps, each a single step from out to in (early) or in to out (late)
let steps_early = 0
let steps_late = 0
let window_early_ps = 0
let window_late_ps = 0
let k = 5
while k < 24
  if inside[k] <> inside[k + 1]
    let steps_early = steps_early + 1
    let window_early_ps = -(offset[k] + offset[k + 1]) / 2
  end
  let k = k + 1
end
let k = 25
while k < 44
  if inside[k] <> inside[k + 1]
    let steps_late = steps_late + 1
    let window_late_ps = (offset[k] + offset[k + 1]) / 2
  end
  let k = k + 1
end

print window_errors
if steps_early = 1 & inside[5] = 0
  print window_early_ps
else
  echo "early edge not found: $&steps_early steps"
end
if steps_late = 1 & inside[44] = 0
  print window_late_ps
else
  echo "late edge not found: $&steps_late steps"
end
.endc
.end
