sa_latch sampler bench
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/sa_latch.spice"
.include "../cells/deser4.spice"

* stimulus settings, changed by the control block
.param per=1.25n tedge=0.525n vcm=1.0 rsrc=1k
.param mode=1 v0=-30m dv=1m nw=2 nfine=12 vos=0
.param tau0=-40p dtau=4p amp=10m bsign=1 clklow=0
.csparam vhalf={vdd/2}
.csparam vsup={vdd}

* supply
Vdd vdd 0 {vdd}

* 800 MHz clock, 50 ps edges behind 50 ohm, first rising crossing at tedge
Vck ckx 0 pulse({clklow} {vdd} 0.5n 50p 50p 575p {per})
Rck ckx clk 50

* cycle index that steps smoothly at each clk falling edge
Bidx idx 0 v = floor((time-{tedge})/{per}) + 0.5*(1+tanh(((time-{tedge}) - {per}*floor((time-{tedge})/{per}) - {per}/2)/17p))

* pattern about the offset: four cycles at +10 mV, then +-10 mV and +-100 mV toggles
Vpat pat 0 pwl(0 {vos+10m} 4.88n {vos+10m} 4.92n {vos-10m} 6.13n {vos-10m} 6.17n {vos+10m} 7.38n {vos+10m} 7.42n {vos-10m}
+ 8.63n {vos-10m} 8.67n {vos+10m} 9.88n {vos+10m} 9.92n {vos-10m} 11.13n {vos-10m} 11.17n {vos+10m} 12.38n {vos+10m}
+ 12.42n {vos-100m} 13.63n {vos-100m} 13.67n {vos+100m} 14.88n {vos+100m} 14.92n {vos-100m} 16.13n {vos-100m}
+ 16.17n {vos+100m} 17.38n {vos+100m} 17.42n {vos-100m} 18.63n {vos-100m} 18.67n {vos+100m})

* aperture step: a window runs from a quarter period before each edge, and the
* step comes tau0 + n dtau after the edge in window n
Bph ph 0 v = (time-{tedge}+{per}/4) - {per}*floor((time-{tedge}+{per}/4)/{per})
Bcyc cyc 0 v = floor((time-{tedge}+{per}/4)/{per})
Bstep stp 0 v = 0.25*(1+tanh((v(ph)-{per}/4-{tau0}-{dtau}*v(cyc))*1e9/0.017))*(1-tanh((v(ph)-{per}+0.1n)*1e9/0.017))

* differential input by mode: 1 ramp, 2 triangle, 3 pattern, 4 aperture step
Bvid vid 0 v = (abs({mode}-1)<0.5)*({v0}+{dv}*max(v(idx)-{nw},0))
+ + (abs({mode}-2)<0.5)*({v0}+{dv}*({nfine}-abs(max(v(idx)-{nw},0)-{nfine})))
+ + (abs({mode}-3)<0.5)*v(pat)
+ + (abs({mode}-4)<0.5)*({vos}+{bsign}*0.8*{amp}+{amp}*(2*v(stp)-1))

* input legs behind an estimated 1 kohm AF-CTLE output resistance
Bp inps 0 v = {vcm}+v(vid)/2
Bn inns 0 v = {vcm}-v(vid)/2
Vacp inps inpa dc 0 ac 1
Rp inpa inp {rsrc}
Rn inns inn {rsrc}

X1 vdd 0 inp inn clk q qb sa_latch

* the real deser4 as load, on its own supply
Vddl vddl 0 {vdd}
Xload vddl 0 q clk vddl lq0 lq1 lq2 lq3 lwclk lp0 lp1 lp2 lphase deser4
* estimated des8to16 loads
Cl0 lq0 0 5f
Cl1 lq1 0 5f
Cl2 lq2 0 5f
Cl3 lq3 0 5f
Clw lwclk 0 20f

.control
let period = 1.25e-9
let t0 = 0.525e-9
let tlin = 2e-12

* coarse ramp from -30 mV, 1 mV a cycle
alterparam mode=1
reset
tran 2p 78n 0 10p
linearize v(q)
let n = 2
let n1 = 0
while n < 62
  let k = floor((t0 + n*period + 1.2e-9)/tlin)
  if v(q)[k] gt $&vhalf
    if n1 eq 0
      let n1 = n
    end
  end
  let n = n + 1
end
if n1 le 2
  echo coarse ramp found no threshold
  quit 1
end
let vstart = -30e-3 + 1e-3*(n1-2) - 1.7e-3
set vstart = "$&vstart"

* fine triangle, 0.1 mV a cycle, up then down
alterparam mode=2
alterparam v0=$vstart
alterparam dv=0.1m
alterparam nfine=24
reset
tran 2p 64.5n 0 10p
linearize v(q)
let n = 2
let nu = 0
let nd = 0
while n < 51
  let k = floor((t0 + n*period + 1.2e-9)/tlin)
  let qn = v(q)[k] gt $&vhalf
  if n le 26
    if qn
      if nu eq 0
        let nu = n
      end
    end
  else
    if qn eq 0
      if nd eq 0
        let nd = n
      end
    end
  end
  let n = n + 1
end
if nu eq 0
  echo fine ramp found no rising threshold
  quit 1
end
if nd eq 0
  echo fine ramp found no falling threshold
  quit 1
end
let vu = $vstart + 0.1e-3*(nu-2) - 0.05e-3
let vd = $vstart + 0.1e-3*(50-nd) + 0.05e-3
let vos = (vu+vd)/2
set vos = "$&vos"
let offset_mv = 1e3*vos
let hyst_mv = 1e3*(vu-vd)
print offset_mv hyst_mv

* clock to q at 10 and 100 mV about the offset, worst over 0.9, 1.0 and 1.1 V
* common mode, then kickback and supply current at 1.0 V
setplot const
alterparam mode=3
alterparam vos=$vos
let tcq10_ps = 0
let tcq100_ps = 0
compose cms values 1.1 0.9 1.0
let c = 0
while c < 3
  let cm = cms[c]
  set cm = "$&cm"
  alterparam vcm=$cm
  reset
  tran 1p 20n 0 5p
  linearize v(clk) v(q) v(inp) v(inpa) v(inn) v(inns) i(vdd)
  let tfine = 1e-12
  let vh = $&vhalf
  compose tstart values 8.6e-9 9.85e-9 16.1e-9 17.35e-9
  let tcq = vector(4)*0
  let m = 0
  while m < 4
    let k = floor(tstart[m]/tfine)
    while v(clk)[k] gt vh
      let k = k + 1
    end
    while v(clk)[k] lt vh
      let k = k + 1
    end
    let tck = (k - 1 + (vh - v(clk)[k-1])/(v(clk)[k] - v(clk)[k-1]))*tfine
    let k = floor(tstart[m]/tfine)
    let qstart = v(q)[k] gt vh
    while (v(q)[k] gt vh) eq qstart
      let k = k + 1
    end
    let tq = (k - 1 + (vh - v(q)[k-1])/(v(q)[k] - v(q)[k-1]))*tfine
    let tcq[m] = 1e12*(tq - tck)
    let m = m + 1
  end
  let t10 = max(tcq[0], tcq[1])
  let t100 = max(tcq[2], tcq[3])
  set t10 = "$&t10"
  set t100 = "$&t100"

* kickback over the fourth +10 mV cycle, and differentially after the falling edge
  if c eq 2
    let kick = v(inp) - v(inpa)
    let kickd = v(inp) - v(inn) - v(inpa) + v(inns)
    let kick_mv = 1e3*max(vecmax(kick[3500,4850]), -vecmin(kick[3500,4850]))
    let kickdiff_mv = 1e3*max(vecmax(kickd[3500,4850]), -vecmin(kickd[3500,4850]))
    let kickfall_mv = 1e3*max(vecmax(kickd[3650,3900]), -vecmin(kickd[3650,3900]))
    let ivdd_ua = -1e6*mean(i(vdd)[5775,15775])
    set kick = "$&kick_mv"
    set kickdiff = "$&kickdiff_mv"
    set kickfall = "$&kickfall_mv"
    set ivdd = "$&ivdd_ua"
  end
  setplot const
  let tcq10_ps = max(tcq10_ps, $t10)
  let tcq100_ps = max(tcq100_ps, $t100)
  let c = c + 1
end
let kick_mv = $kick
let kickdiff_mv = $kickdiff
let kickfall_mv = $kickfall
let ivdd_ua = $ivdd
print tcq10_ps tcq100_ps kick_mv kickdiff_mv kickfall_mv ivdd_ua

* input capacitance with clk held low (tracking) and held high (decided)
ac lin 1 100meg 100meg
let cin_track_ff = 1e15*imag(-i(vacp))/(2*pi*100e6)
print cin_track_ff
alterparam clklow=$&vsup
reset
ac lin 1 100meg 100meg
let cin_eval_ff = 1e15*imag(-i(vacp))/(2*pi*100e6)
print cin_eval_ff

* aperture: 10 mV steps against +-8 mV, step time swept in 4 ps steps
alterparam clklow=0
alterparam mode=4
alterparam bsign=1
reset
tran 2p 65n 0 10p
linearize v(q)
let n = 1
let n90 = 0
while n < 51
  let k = floor((t0 + n*period + 1.2e-9)/tlin)
  if v(q)[k] lt $&vhalf
    if n90 eq 0
      let n90 = n
    end
  end
  let n = n + 1
end
set n90 = "$&n90"
alterparam bsign=-1
reset
tran 2p 65n 0 10p
linearize v(q)
let n = 1
let n10 = 0
while n < 51
  let k = floor((t0 + n*period + 1.2e-9)/tlin)
  if v(q)[k] lt $&vhalf
    if n10 eq 0
      let n10 = n
    end
  end
  let n = n + 1
end
let n90 = $n90
echo window edges $&n10 $&n90
if n10 gt 1
  if n90 gt n10
    let aperture_ps = 4*(n90-n10)
    let aperture_mid_ps = -40 + 4*(n90+n10-1)/2
    print aperture_ps aperture_mid_ps
  end
end
.endc
.end
