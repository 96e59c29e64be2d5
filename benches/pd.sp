phase detector window
* Sweeps the skew of fb_pd against ref_pd in tracking mode and finds where early and late stop.

* parameters
.param cwire=0.15f cap_scale=1 res_scale=1
.param skew=0

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 50p

* reference and feedback: 20 ps edges, 50 ohm, 4-fin inverters like the reference buffer output
* Cycles one and two put fb_pd 80 ps early, so that the third capture must change both flops
* for a late skew and neither for an early one.
vref ref_src 0 pwl(0 {vdd} 180p {vdd} 200p 0 1.43n 0 1.45n {vdd} 2.68n {vdd} 2.7n 0
+ 3.93n 0 3.95n {vdd} 5.18n {vdd} 5.2n 0 6.43n 0 6.45n {vdd})
vfb fb_src 0 pwl(0 {vdd} 100p {vdd} 120p 0 1.35n 0 1.37n {vdd} 2.6n {vdd} 2.62n 0
+ 3.85n 0 3.87n {vdd} {5.18n+skew*1p} {vdd} {5.2n+skew*1p} 0 {6.43n+skew*1p} 0 {6.45n+skew*1p} {vdd})
rref ref_src ref_in {50*res_scale}
rfb fb_src fb_in {50*res_scale}
Nrefp ref_pd ref_in vdd vdd pmos_lvt l=20n nfin=4
Nrefn ref_pd ref_in 0 0 nmos_lvt l=20n nfin=4
Nfbp fb_pd fb_in vdd vdd pmos_lvt l=20n nfin=4
Nfbn fb_pd fb_in 0 0 nmos_lvt l=20n nfin=4
cref ref_pd 0 {cwire*cap_scale}
cfb fb_pd 0 {cwire*cap_scale}

* calibration inputs idle, decision every edge
vdlref dl_ref 0 0
vdlout dl_out 0 0
vcal cal 0 0
vsample sample 0 {vdd}

* phase detector
xpd ref_pd fb_pd dl_ref dl_out cal sample early late vdd 0 pd

* loads: bridges to the logic
cearly early 0 {0.5f*cap_scale}
clate late 0 {0.5f*cap_scale}

.options klu rshunt=1e10
.control
set lo = 999
set hi = 999
set errors = 0
set prev_early = 1
set prev_late = 0
set prev_skew = -40
foreach s -40 -30 -24 -20 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 20 24 30 40
  alterparam skew = $s
  reset
  tran 0.5p 7.45n 0 1p
  let ev = -1
  let lv = -1
  meas tran ev find v(early) at=7.4n
  meas tran lv find v(late) at=7.4n
  let half = v(vdd)[0] / 2
  let e = ev gt half
  let l = lv gt half
  let bad = (ev lt 0) or (lv lt 0) or (e and l) or (e and ($s gt 0)) or (l and ($s lt 0)) or ((e + l eq 0) and (($s le -30) or ($s ge 30)))
  let total = $errors + bad
  set errors = "$&total"
  if ($prev_early eq 1) and (e eq 0)
    let mid = ($prev_skew + $s) / 2
    set lo = "$&mid"
  end
  if ($prev_late eq 0) and (l eq 1)
    let mid = ($prev_skew + $s) / 2
    set hi = "$&mid"
  end
  set prev_early = "$&e"
  set prev_late = "$&l"
  set prev_skew = $s
  echo skew $s ps early $&e late $&l
end
echo window_lo_ps = $lo
echo window_hi_ps = $hi
echo sign_errors = $errors
quit
.endc
.end
