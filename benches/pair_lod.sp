* pair_lod: input offset of the input pair from the stress of its drawn fingers

.include $ROOT/build/reference/integrator.param
.include $ROOT/build/reference/pair_fingers.spice

* inputs at VREF, ideal tail, drains held near the folding nodes
.param vdrain=1.5
vinp inp 0 {vref}
vdiff inn inp 0
vdrain drain 0 {vdrain}

* pair as drawn, with its dummies
xdummies f1d f2d inn inp taild 0 pair_dummies
itaild taild 0 {2*pair_current}
vf1d drain f1d 0
vf2d drain f2d 0

* same pair without dummies
xbare f1b f2b inn inp tailb 0 pair_bare
itailb tailb 0 {2*pair_current}
vf1b drain f1b 0
vf2b drain f2b 0

.control
set num_threads=1

* sweep INN - INP and find where the drain currents are equal
dc vdiff -10m 10m 0.05m
let unbalance_dummies = i(vf1d) - i(vf2d)
let unbalance_bare = i(vf1b) - i(vf2b)
meas dc offset_dummies when unbalance_dummies=0
meas dc offset_bare when unbalance_bare=0
let offset_dummies_mv = offset_dummies*1e3
let offset_bare_mv = offset_bare*1e3
print offset_dummies_mv offset_bare_mv
.endc

.end
