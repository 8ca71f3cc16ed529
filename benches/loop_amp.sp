* loop_amp: transconductance, gain over the gate range, output current

.include $ROOT/build/reference/loop_amp.param
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3
.param vref=0.9 servo=1000

* supplies, one for the gm instance so that its current reads alone
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vref ref 0 {vref}

* gm and supply current with G held at mid range
xgm vddq 0 inpq ref gq loop_amp
vacq inpq ref dc 0 ac 1
vgq gq 0 {vdd - 0.75}

* gain with G held at each level by a slow servo on INP
.subckt servoed VDD REF LEVEL G
xamp VDD 0 INP REF G loop_amp
eerr err 0 LEVEL G {servo}
rslow err slow 1e9
cslow slow 0 1
ein mid REF slow 0 1
vac INP mid dc 0 ac 1
.ends servoed
vlow low 0 {vdd - 1.1}
vmid mid 0 {vdd - 0.75}
vhigh high 0 {vdd - 0.4}
xlow vdd ref low glow servoed
xmid vdd ref mid gmid servoed
xhigh vdd ref high ghigh servoed
cglow glow 0 {cg}
cgmid gmid 0 {cg}
cghigh ghigh 0 {cg}

* output current into G held at mid range for an input step both ways
xsrc vdd 0 inps ref gs loop_amp
vinps inps 0 {min(vdd, vref + step)}
vgs gs 0 {vdd - 0.75}
xsnk vdd 0 inpk ref gk loop_amp
vinpk inpk 0 {max(0, vref - step)}
vgk gk 0 {vdd - 0.75}

.control
set num_threads=1
let failed = 0

* operating point: levels reached, output currents, supply current
op
let levels = vector(3)
let levels[0] = abs(v(glow) - v(low))
let levels[1] = abs(v(gmid) - v(mid))
let levels[2] = abs(v(ghigh) - v(high))
if vecmax(levels) > 0.01
  echo a gate level is not reached
  let failed = 1
end
set isource = "$&i(vgs)"
set isink = "$&i(vgk)"
set idd = "$&i(vddq)"

* Small-signal figures are read at 10 mHz, far above the servo's pole and
* far below that of CG on the output resistance.
ac lin 1 0.01 0.01
let isource = $isource
let isink = -1*($isink)
let idd = -1*($idd)
let cg = @cgmid[capacitance]
let gm = real(i(vgq))
let alow = real(v(glow))
let amid = real(v(gmid))
let ahigh = real(v(ghigh))
if gm <= 0 | alow <= 0 | amid <= 0 | ahigh <= 0
  echo no gain of the right sign
  let failed = 1
end
if isource <= 0 | isink <= 0
  echo an output current has the wrong sign
  let failed = 1
end

* print nothing from a run with a missed level or a wrong sign
if failed > 0
  echo no loop_amp figures
else
  let gm_us = gm*1e6
  let gm_cg_per_s = gm/cg
  let a0_db = 20*log10(min(min(alow, amid), ahigh))
  let isource_ua = isource*1e6
  let isink_ua = isink*1e6
  let imax_ua = min(isource_ua, isink_ua)
  let idd_ua = idd*1e6
  print gm_us
  print gm_cg_per_s
  print a0_db
  print isource_ua
  print isink_ua
  print imax_ua
  print idd_ua
end
.endc
.end
