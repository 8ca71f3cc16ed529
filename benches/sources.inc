* Hall plate, coil and field of the front-end benches

* The plate carries the current that enters 'ih' through its resistance to
* VSS; the Hall voltage Si*I*B is split about its middle, and each sense
* terminal has half the plate resistance. B at the plate is the ramp times
* 'hall_ramp' plus the constant 'hall_field'.
.param rsense={rplate/2} rcoil=10 ccoil=0.2p
rpa ih mid {rplate/2}
rpb mid 0 {rplate/2}
bhp hp_open 0 v = v(mid) + 0.5*si*v(ih)/rplate*(v(hall_ramp)*v(field) + v(hall_field))
bhn hn_open 0 v = v(mid) - 0.5*si*v(ih)/rplate*(v(hall_ramp)*v(field) + v(hall_field))
rhp hp_open hallp {rsense}
rhn hn_open halln {rsense}

* The field ramps from 0 to v(field_size) T over 'ramp' periods from
* 'field_start', two parameters that the deck sets. DC sources set the
* sizes, so that runs change them with alter and need no reset.
vfield_shape field_shape 0 pwl(0 0 {field_start} 0 {field_start + ramp/fclk} 1)
vfield_size field_size 0 0
vhall_ramp hall_ramp 0 1
vhall_field hall_field 0 0
vcoil_on coil_on 0 1
bfield field 0 v = v(field_shape)*v(field_size)

* The coil is a floating source A*dB/dt with its series resistance and
* half its capacitance to the substrate at each end. Its EMF is the pulse
* that the ramp gives, with 1 ns edges centred on the ramp's ends, because
* ddt() of the field spiked at the corners where the time step collapses.
vemf_shape emf_shape 0 pwl(0 0 {field_start - 0.5n} 0 {field_start + 0.5n} 1
+ {field_start + ramp/fclk - 0.5n} 1 {field_start + ramp/fclk + 0.5n} 0)
bcoil cp_open coiln v = v(coil_on)*coil_area*v(field_size)*fclk/ramp*v(emf_shape)
rcs cp_open coilp {rcoil}
ccp coilp 0 {ccoil/2}
ccn coiln 0 {ccoil/2}
