* kickback: disturbance of the Hall and coil terminals by the input switches

* Periods of each run and the periods skipped at its start, the full-scale
* field and coil EMF. The coil's field ramps over the whole record at the
* rate whose A*dB/dt is the full-scale EMF, while the Hall plate sees a
* constant field, so that the slope of the Hall voltage is no disturbance.
.param periods=10 skip=4 full_scale=5m emf=0.31
.param field_start={10n + 0.75/fclk} ramp={periods}

.include $ROOT/build/reference/hall_bias.param
.include $ROOT/build/reference/sc_lowpass.param
.include $ROOT/benches/sources.inc

* The residue is at most a few uV on nodes at 0.4 V and 0.9 V. On the
* extracted netlist at tt, a relative tolerance of 5e-4 and one of 1e-4 read
* the part that follows the coil as 3.298 uV and 3.286 uV and the part that
* follows the Hall signal as 0.0148 uV and 0.0141 uV, and 1e-4 took 1.8
* times as long.
.options reltol=5e-4 method=gear
.options rshunt=1e12
.csparam c_fclk={fclk} c_vref={vref} c_periods={periods} c_skip={skip}
.csparam c_full_scale={full_scale} c_emf={emf} c_coil_area={coil_area}

* The plate current and the OTA's bias come from sources at their sized
* values, because the clock ripple of the Hall current from hall_bias moves
* the plate's common mode by about 70 uV and the sense terminals lag it
* through their own RC; that is no disturbance by the input switches.
vdd vdd 0 {vdd}
vref ref 0 {vref}
vck ck 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
iplate vdd ih {ih_sized}
ibias vdd ib {ih_sized/ratio}
xsc vdd 0 ck ref ib hallp halln coilp coiln out sc_lowpass

* switches that hold OUT and VG at VREF in the operating point and open
* 1 ns into the run, because the integrator has no path at DC
vhold hold 0 pwl(0 1 1n 0)
sout out ref hold 0 opswitch
svg xsc.vg ref hold 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1

* Three runs: the Hall plate and the coil both at plus full scale, then the
* Hall plate alone at minus full scale, then the coil alone at minus full
* scale. Half the difference between the first and the second run is the
* part of a terminal's disturbance that follows the Hall signal, half the
* difference between the first and the third the part that follows the
* coil, and each is compared with its own signal, because the coil's charge
* reaches the Hall terminals through the shared top plate and the virtual
* ground. What is left is the same in every run and is printed apart as an
* offset. Constants and the values of the first two runs live in the const
* plot, which every run sees.
setplot const
let period = 1/c_fclk
let tstop = 10e-9 + (c_periods + 0.25)*period
let first = 10e-9 + c_skip*period
let half = 0.5*@vdd[dc]
let count = c_periods - c_skip
let both_hallp = vector(count)
let both_halln = vector(count)
let both_coilp = vector(count)
let both_coiln = vector(count)
let hall_hallp = vector(count)
let hall_halln = vector(count)
let hall_coilp = vector(count)
let hall_coiln = vector(count)
let residue = 0
let offset = 0
let hall_part = 0
let coil_part = 0
let residue_hallp = 0
let residue_halln = 0
let residue_coilp = 0
let residue_coiln = 0
let coil_hallp = 0
let coil_halln = 0
let coil_coilp = 0
let coil_coiln = 0
let kick = 0
let edge = 0
let emf_error = 0
let failed = 0
let samples = 0
set tstop = "$&tstop"
alter vhall_ramp dc = 0

foreach run 1 2 3
  let hall_sign = 1
  let coil_sign = 1
  if $run = 2
    let hall_sign = -1
  end
  if $run = 3
    let coil_sign = -1
  end
  let size = coil_sign*c_emf*c_periods*period/c_coil_area
  let hall = hall_sign*c_full_scale
  let target = coil_sign*c_emf
  set size = "$&size"
  set hall = "$&hall"
  set target = "$&target"
  alter vfield_size dc = $size
  alter vhall_field dc = $hall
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
  let emf_error = max(emf_error, max(abs(emf_high - $target), abs(emf_low - $target)))

  * HALLP and COILP are sampled where the top-plate switch opens on the
  * fall of P1A, HALLN and COILN on the fall of P2A. The CLK edge that leads
  * each fall, and the clock generator's edges after it, couple into the
  * terminals by some mV through the wiring and the switches, which is
  * charge injection and no residue of the input switches. The residue is
  * therefore read 0.5 ns before that CLK edge begins, and the value at the
  * fall itself is kept apart. A measurement that fails leaves its sentinel.
  let k = c_skip
  while k < c_periods
    let from1 = 10e-9 + (k + 0.25)*period
    let from2 = 10e-9 + (k + 0.75)*period
    let lead1 = 10e-9 + (k + 0.5)*period - 0.5e-9
    let lead2 = 10e-9 + (k + 1)*period - 0.5e-9
    let fall1 = -1
    let fall2 = -1
    meas tran fall1 when v(xsc.p1a)=$&half fall=1 td=$&from1
    meas tran fall2 when v(xsc.p2a)=$&half fall=1 td=$&from2
    if fall1 < lead1 | fall1 > lead1 + 0.1*period
      echo kickback: no fall of P1A after CLK in period $&k
      let failed = 1
    end
    if fall2 < lead2 | fall2 > lead2 + 0.1*period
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
    let index = k - c_skip
    if $run = 1
      let const.both_hallp[index] = at_hallp
      let const.both_halln[index] = at_halln
      let const.both_coilp[index] = at_coilp
      let const.both_coiln[index] = at_coiln
    end
    if $run = 2
      let const.hall_hallp[index] = at_hallp
      let const.hall_halln[index] = at_halln
      let const.hall_coilp[index] = at_coilp
      let const.hall_coiln[index] = at_coiln
    end
    if $run = 3
      let by_hall = 0.5*(const.both_hallp[index] - const.hall_hallp[index])
      let by_coil = 0.5*(const.both_hallp[index] - at_hallp)
      let rest = 0.5*(const.hall_hallp[index] + at_hallp)
      let const.residue_hallp = max(const.residue_hallp, abs(by_hall))
      let const.coil_hallp = max(const.coil_hallp, abs(by_coil))
      let const.hall_part = max(const.hall_part, abs(by_hall))
      let const.coil_part = max(const.coil_part, abs(by_coil))
      let const.offset = max(const.offset, abs(rest))
      let by_hall = 0.5*(const.both_halln[index] - const.hall_halln[index])
      let by_coil = 0.5*(const.both_halln[index] - at_halln)
      let rest = 0.5*(const.hall_halln[index] + at_halln)
      let const.residue_halln = max(const.residue_halln, abs(by_hall))
      let const.coil_halln = max(const.coil_halln, abs(by_coil))
      let const.hall_part = max(const.hall_part, abs(by_hall))
      let const.coil_part = max(const.coil_part, abs(by_coil))
      let const.offset = max(const.offset, abs(rest))
      let by_hall = 0.5*(const.both_coilp[index] - const.hall_coilp[index])
      let by_coil = 0.5*(const.both_coilp[index] - at_coilp)
      let rest = 0.5*(const.hall_coilp[index] + at_coilp)
      let const.residue_coilp = max(const.residue_coilp, abs(by_hall))
      let const.coil_coilp = max(const.coil_coilp, abs(by_coil))
      let const.hall_part = max(const.hall_part, abs(by_hall))
      let const.coil_part = max(const.coil_part, abs(by_coil))
      let const.offset = max(const.offset, abs(rest))
      let by_hall = 0.5*(const.both_coiln[index] - const.hall_coiln[index])
      let by_coil = 0.5*(const.both_coiln[index] - at_coiln)
      let rest = 0.5*(const.hall_coiln[index] + at_coiln)
      let const.residue_coiln = max(const.residue_coiln, abs(by_hall))
      let const.coil_coiln = max(const.coil_coiln, abs(by_coil))
      let const.hall_part = max(const.hall_part, abs(by_hall))
      let const.coil_part = max(const.coil_part, abs(by_coil))
      let const.offset = max(const.offset, abs(rest))
      let const.samples = const.samples + 1
    end
    let const.edge = max(const.edge, max(max(abs(on_hallp), abs(on_coilp)), max(abs(on_halln), abs(on_coiln))))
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
    let const.kick = max(const.kick, max(abs(high), abs(low)))
  end
  let const.failed = max(const.failed, failed)
  let const.emf_error = emf_error
  setplot const
end

* Print nothing from a record with a missing edge or sample, or whose coil
* EMF is off by more than 1%.
setplot const
if emf_error > 0.01*c_emf
  echo kickback: the coil EMF is off by $&emf_error V
  let failed = 1
end
if failed > 0 | samples < count | samples = 0
  echo kickback: no figures
else
  let residue_uv = 1e6*hall_part
  let residue_coil_uv = 1e6*coil_part
  let residue_hallp_uv = 1e6*residue_hallp
  let residue_halln_uv = 1e6*residue_halln
  let residue_coilp_uv = 1e6*residue_coilp
  let residue_coiln_uv = 1e6*residue_coiln
  let coil_hallp_uv = 1e6*coil_hallp
  let coil_halln_uv = 1e6*coil_halln
  let coil_coilp_uv = 1e6*coil_coilp
  let coil_coiln_uv = 1e6*coil_coiln
  let offset_uv = 1e6*offset
  let kick_mv = 1e3*kick
  let edge_mv = 1e3*edge
  let emf_err_mv = 1e3*emf_error
  print residue_uv residue_coil_uv offset_uv kick_mv edge_mv emf_err_mv
  print residue_hallp_uv residue_halln_uv residue_coilp_uv residue_coiln_uv
  print coil_hallp_uv coil_halln_uv coil_coilp_uv coil_coiln_uv
end
.endc
.end
