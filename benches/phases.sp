* phases: non-overlap gap and advance of the clock generator

.include $ROOT/build/reference/clockgen.param
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3
.param fclk=8e6 edge=0.2n

* drive the supply and a 50% clock that starts low
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.5/fclk} {edge} {edge} {0.5/fclk - edge} {1/fclk})

* load every output with the switch gates
xdut vdd 0 clk p1 p1b p1a p1ab p2 p2b p2a p2ab clockgen
cp1 p1 0 {cload}
cp1b p1b 0 {cload}
cp1a p1a 0 {cload}
cp1ab p1ab 0 {cload}
cp2 p2 0 {cload}
cp2b p2b 0 {cload}
cp2a p2a 0 {cload}
cp2ab p2ab 0 {cload}

.control
set num_threads=1

* Edges are found at half the supply.  One start-up period is skipped and
* two whole periods are measured at each clock.
let vh = 0.5*@vdd[dc]
let failed = 0
let gap_min = 1
let gap_max = -1
let advance_min = 1
let runs = 0

foreach frequency 8e6 4e6
  alterparam fclk = $frequency
  reset
  let period = 1/$frequency
  let stop = 3.5*period
  tran 0.1n $&stop 0 0.1n
  let runs = runs + 1

  * Refuse a record in which a phase or its advanced copy is high while the
  * other phase is, because the edge pairs below assume they alternate.
  let window = (time ge period) * (time le 3*period)
  let one = (v(p1) gt vh) + (v(p1a) gt vh)
  let two = (v(p2) gt vh) + (v(p2a) gt vh)
  let overlap = vecmax(window * (one gt 0) * (two gt 0))
  if overlap > 0
    echo phases overlap at fclk $frequency
    let failed = 1
  end

  let k = 1
  while k < 3
    let start = k*period
    let fall1 = -1
    let rise2 = -1
    let fall2 = -1
    let rise1 = -1
    let fall1a = -1
    let fall2a = -1

    * pair the edges of one period: P1 falls, P2 rises, P2 falls, P1 rises
    meas tran fall1 when v(p1)=$&vh fall=1 td=$&start
    meas tran rise2 when v(p2)=$&vh rise=1 td=$&fall1
    meas tran fall2 when v(p2)=$&vh fall=1 td=$&rise2
    meas tran rise1 when v(p1)=$&vh rise=1 td=$&fall2
    let from1 = fall1 - 0.5*period
    let from2 = fall2 - 0.5*period
    meas tran fall1a when v(p1a)=$&vh fall=1 td=$&from1
    meas tran fall2a when v(p2a)=$&vh fall=1 td=$&from2
    if fall1 < 0 | rise2 < 0 | fall2 < 0 | rise1 < 0 | fall1a < 0 | fall2a < 0
      echo missing edge in period $&k at fclk $frequency
      let failed = 1
    end

    let gap12 = rise2 - fall1
    let gap21 = rise1 - fall2
    let gap_min = min(gap_min, min(gap12, gap21))
    let gap_max = max(gap_max, max(gap12, gap21))
    let advance_min = min(advance_min, min(fall1 - fall1a, fall2 - fall2a))
    let k = k + 1
  end
end

* print nothing from a record with an overlap or a missing edge
if failed > 0 | runs < 2
  echo no phase figures
else
  let gap_min_ns = gap_min*1e9
  let gap_max_ns = gap_max*1e9
  let advance_min_ns = advance_min*1e9
  print gap_min_ns
  print gap_max_ns
  print advance_min_ns
end
.endc
.end
