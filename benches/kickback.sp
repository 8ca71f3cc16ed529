* kickback: disturbance of the Hall and coil terminals by the input switches

.include $ROOT/benches/front_end.inc

* The residue is a few uV on nodes at 0.4 V and 0.9 V, far below what the
* relative tolerance of front_end.inc resolves, so it is tightened here. On
* the schematic at tt the residue read 2.52, 2.21, 2.70, 2.83 and 2.88 uV at
* reltol 5e-4, 5e-5, 5e-6, 1.5e-6 and 5e-7, and a vntol of 1e-9 or 1e-10 in
* place of 1 uV moved it by less than 0.05 uV.
.options reltol=5e-6

* Full-scale field and coil EMF, periods of each run and the periods
* skipped at its start, while the ramp and OUT get under way.
.param full_scale=5m emf=0.31 periods=12 skip=4
.csparam c_full_scale={full_scale} c_emf={emf} c_periods={periods} c_skip={skip} c_coil_area={coil_area}

.control

* The Hall plate sees a constant field at full scale. The coil sees a ramp
* from the middle of phase 2 of the first period to the end of the record
* at the rate whose A*dB/dt is the full-scale EMF, so that the slope of the
* Hall voltage does not count as disturbance. Both change sign in the second
* run, so the coil switches pass VREF + EMF and VREF - EMF.
* Constants and totals live in the const plot, which every run sees.
setplot const
let period = 1/c_fclk
let start = 10e-9 + 0.75*period
let tstop = 10e-9 + (c_periods + 0.25)*period
let rate = c_emf/c_coil_area
let half = 0.5*@vdd[dc]
let high_clock = 0.95*@vdd[dc]
let low_clock = 0.05*@vdd[dc]
let first = 10e-9 + c_skip*period
set start = "$&start"
set tstop = "$&tstop"
set ramp = "$&c_periods"
alterparam field_start = $start
alterparam ramp = $ramp
alterparam field_on = 1
alterparam hall_ramp = 0

let failed = 0
let samples = 0
let residue_hallp = 0
let residue_halln = 0
let residue_coilp = 0
let residue_coiln = 0
let kick = 0
let edge = 0
let emf_error = 0
foreach sign 1 -1
  let level = $sign*rate*c_periods*period
  let hall = $sign*c_full_scale
  set level = "$&level"
  set hall = "$&hall"
  alterparam field = $level
  alterparam hall_field = $hall
  reset
  tran 0.1n $tstop 0 0.5n

  * Voltage across the source impedance of each terminal. The coil floats
  * on COILN, which the cell ties to VREF, so COILP is taken against VREF
  * plus the EMF, across the tie and the coil's series resistance.
  let across_hallp = v(hp_open) - v(hallp)
  let across_halln = v(hn_open) - v(halln)
  let across_coiln = v(ref) - v(coiln)
  let across_coilp = across_coiln + v(cp_open) - v(coilp)

  * EMF of the coil over the sampled periods against its set value
  let emf = v(cp_open) - v(coiln)
  let emf_high = 1e9
  let emf_low = 1e9
  meas tran emf_high max emf from=$&first to=$tstop
  meas tran emf_low min emf from=$&first to=$tstop
  let emf_error = max(emf_error, max(abs(emf_high - $sign*c_emf), abs(emf_low - $sign*c_emf)))

  * HALLP and COILP are sampled where the top-plate switch opens on the
  * fall of P1A, HALLN and COILN on the fall of P2A. That edge couples into
  * the top plate, and through the capacitors into the terminals, by some
  * mV while the switch turns off, which is its own charge injection and no
  * residue of the input switches. The residue is therefore read where the
  * CLK edge that leads the fall begins, before the clock generator moves,
  * and the value at the fall itself is kept apart. A measurement that
  * fails leaves its sentinel.
  let k = c_skip
  while k < c_periods
    let from1 = 10e-9 + (k + 0.25)*period
    let from2 = 10e-9 + (k + 0.75)*period
    let fall1 = -1
    let fall2 = -1
    let lead1 = -1
    let lead2 = -1
    meas tran fall1 when v(xsc.p1a)=$&half fall=1 td=$&from1
    meas tran fall2 when v(xsc.p2a)=$&half fall=1 td=$&from2
    meas tran lead1 when v(ck)=$&high_clock fall=1 td=$&from1
    meas tran lead2 when v(ck)=$&low_clock rise=1 td=$&from2
    if lead1 < from1 | fall1 < lead1 | fall1 > lead1 + 0.1*period
      echo kickback: no fall of P1A after CLK in period $&k
      let failed = 1
    end
    if lead2 < from2 | fall2 < lead2 | fall2 > lead2 + 0.1*period
      echo kickback: no fall of P2A after CLK in period $&k
      let failed = 1
    end
    let at_hallp = 1e9
    let at_coilp = 1e9
    let at_halln = 1e9
    let at_coiln = 1e9
    meas tran at_hallp find across_hallp at=$&lead1
    meas tran at_coilp find across_coilp at=$&lead1
    meas tran at_halln find across_halln at=$&lead2
    meas tran at_coiln find across_coiln at=$&lead2
    let on_hallp = 1e9
    let on_coilp = 1e9
    let on_halln = 1e9
    let on_coiln = 1e9
    meas tran on_hallp find across_hallp at=$&fall1
    meas tran on_coilp find across_coilp at=$&fall1
    meas tran on_halln find across_halln at=$&fall2
    meas tran on_coiln find across_coiln at=$&fall2
    if at_hallp = 1e9 | at_coilp = 1e9 | at_halln = 1e9 | at_coiln = 1e9 | on_hallp = 1e9 | on_coilp = 1e9 | on_halln = 1e9 | on_coiln = 1e9
      echo kickback: no terminal voltage in period $&k
      let failed = 1
    end
    let residue_hallp = max(residue_hallp, abs(at_hallp))
    let residue_coilp = max(residue_coilp, abs(at_coilp))
    let residue_halln = max(residue_halln, abs(at_halln))
    let residue_coiln = max(residue_coiln, abs(at_coiln))
    let edge = max(edge, max(max(abs(on_hallp), abs(on_coilp)), max(abs(on_halln), abs(on_coiln))))
    let samples = samples + 1
    let k = k + 1
  end

  * largest disturbance over the sampled periods
  foreach terminal hallp halln coilp coiln
    let high = 1e9
    let low = 1e9
    meas tran high max across_$terminal from=$&first to=$tstop
    meas tran low min across_$terminal from=$&first to=$tstop
    if high = 1e9 | low = 1e9
      echo kickback: no disturbance of $terminal
      let failed = 1
    end
    let kick = max(kick, max(abs(high), abs(low)))
  end
end

* Print nothing from a record with a missing edge or sample, or whose coil
* EMF is off by more than 1%.
if emf_error > 0.01*c_emf
  echo kickback: the coil EMF is off by $&emf_error V
  let failed = 1
end
if failed > 0 | samples < 2*(c_periods - c_skip) | samples = 0
  echo kickback: no figures
else
  let residue_uv = 1e6*max(max(residue_hallp, residue_halln), max(residue_coilp, residue_coiln))
  let residue_hallp_uv = 1e6*residue_hallp
  let residue_halln_uv = 1e6*residue_halln
  let residue_coilp_uv = 1e6*residue_coilp
  let residue_coiln_uv = 1e6*residue_coiln
  let kick_mv = 1e3*kick
  let edge_mv = 1e3*edge
  let emf_err_mv = 1e3*emf_error
  print residue_uv kick_mv edge_mv emf_err_mv
  print residue_hallp_uv residue_halln_uv residue_coilp_uv residue_coiln_uv
end
.endc
.end
