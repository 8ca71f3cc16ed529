# yardsizer build

CASE ?= reference
JOBS ?= 2
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT = build/$(CASE)
TOOL = lib/yardsizer/*.tcl yardsizer

.PHONY: all gmid size netlist layout fingers extracted merged check-guard check-dummies test signoff clean top-switch-study

all: netlist layout fingers check-guard check-dummies merged

gmid: build/gmid/done

build/gmid/done: lib/yardsizer/gmid.tcl lib/yardsizer/kit.tcl cases/$(CASE).tcl
	./yardsizer gmid --case $(CASE) --jobs $(JOBS)
	touch $@

size: $(OUT)/sizes.json

$(OUT)/sizes.json: build/gmid/done cases/$(CASE).tcl $(TOOL)
	./yardsizer size $(CASE)

netlist: $(OUT)/ota.spice $(OUT)/clockgen.spice $(OUT)/loop_amp.spice $(OUT)/hall_bias.spice $(OUT)/sc_lowpass.spice

$(OUT)/ota.spice $(OUT)/ota.params.tcl $(OUT)/integrator.param $(OUT)/clockgen.spice $(OUT)/clockgen.params.tcl $(OUT)/clockgen.param $(OUT)/loop_amp.spice $(OUT)/loop_amp.params.tcl $(OUT)/loop_amp.param $(OUT)/hall_bias.spice $(OUT)/hall_bias.params.tcl $(OUT)/hall_bias.param $(OUT)/sc_lowpass.spice $(OUT)/sc_lowpass.params.tcl $(OUT)/sc_lowpass.param: $(OUT)/sizes.json spice/ota.spice spice/clockgen.spice spice/loop_amp.spice spice/hall_bias.spice spice/sc_lowpass.spice layout/lib.tcl layout/plan.tcl
	./yardsizer emit $(CASE)

layout: $(OUT)/ota.gds $(OUT)/clockgen.gds $(OUT)/loop_amp.gds $(OUT)/hall_bias.gds $(OUT)/sc_lowpass.gds

$(OUT)/ota.gds: $(OUT)/ota.params.tcl layout/*.tcl
	PARAMS=$(OUT)/ota.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null
	test -s $@

$(OUT)/clockgen.gds: $(OUT)/clockgen.params.tcl layout/lib.tcl layout/rows.tcl layout/clockgen.tcl
	PARAMS=$(OUT)/clockgen.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/clockgen.tcl </dev/null
	test -s $@

$(OUT)/loop_amp.gds: $(OUT)/loop_amp.params.tcl layout/lib.tcl layout/rows.tcl layout/loop_amp.tcl
	PARAMS=$(OUT)/loop_amp.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/loop_amp.tcl </dev/null
	test -s $@

$(OUT)/hall_bias.gds: $(OUT)/hall_bias.params.tcl $(OUT)/clockgen.gds $(OUT)/loop_amp.gds layout/lib.tcl layout/rows.tcl layout/hall_bias.tcl
	PARAMS=$(OUT)/hall_bias.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/hall_bias.tcl </dev/null
	test -s $@

$(OUT)/sc_lowpass.gds: $(OUT)/sc_lowpass.params.tcl $(OUT)/ota.gds $(OUT)/clockgen.gds layout/lib.tcl layout/rows.tcl layout/mim_pattern.tcl layout/sc_lowpass.tcl
	PARAMS=$(OUT)/sc_lowpass.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sc_lowpass.tcl </dev/null
	test -s $@

fingers: $(OUT)/pair_fingers.spice

$(OUT)/pair_fingers.spice: $(OUT)/ota.params.tcl $(OUT)/sizes.json layout/lib.tcl layout/plan.tcl layout/pair_fingers.tcl
	tclsh layout/pair_fingers.tcl $(OUT)

extracted: build/extracted/ota.spice

build/extracted/ota.spice: $(OUT)/ota.gds $(OUT)/ota.spice signoff/frontend.toml
	signoff extract signoff/frontend.toml ota

# hall_bias is simulated with its parallel fingers joined, which is about
# five times faster than Magic's netlist of one instance per finger
merged: build/merged/hall_bias.spice build/merged/sc_lowpass.spice

build/merged/hall_bias.spice: $(OUT)/hall_bias.gds $(OUT)/hall_bias.spice $(OUT)/clockgen.spice $(OUT)/loop_amp.spice signoff/frontend.toml lib/yardsizer/merge.tcl
	signoff extract signoff/frontend.toml hall_bias -D hall_bias_netlist=
	./yardsizer merge build/extracted/hall_bias.spice $@

build/merged/sc_lowpass.spice: $(OUT)/sc_lowpass.gds $(OUT)/sc_lowpass.spice $(OUT)/clockgen.spice $(OUT)/ota.spice signoff/frontend.toml lib/yardsizer/merge.tcl
	signoff extract signoff/frontend.toml sc_lowpass -D sc_lowpass_netlist=
	./yardsizer merge build/extracted/sc_lowpass.spice $@

check-guard: $(OUT)/ota.gds $(OUT)/clockgen.gds $(OUT)/loop_amp.gds $(OUT)/hall_bias.gds $(OUT)/sc_lowpass.gds
	layout/check_guard $(OUT)/ota.mag --cell ota --devices 'pair_*' --net VSS --alone
	layout/check_guard $(OUT)/ota.mag --cell ota --devices '*' --net VSS
	layout/check_guard $(OUT)/clockgen.mag --cell clockgen --devices '*' --net VSS
	layout/check_guard $(OUT)/loop_amp.mag --cell loop_amp --devices '*' --net VSS
	layout/check_guard $(OUT)/hall_bias.mag --cell hall_bias --devices '*' --net VSS
	layout/check_guard $(OUT)/sc_lowpass.mag --cell sc_lowpass --devices '*' --net VSS

check-dummies: $(OUT)/ota.gds
	layout/check_dummies $(OUT)/ota.mag --cell ota --devices 'pair_*' --count 2 --gate VSS

test: build/gmid/done $(OUT)/ota.spice $(OUT)/ota.gds build/extracted/ota.spice build/merged/hall_bias.spice build/merged/sc_lowpass.spice $(OUT)/clockgen.spice $(OUT)/loop_amp.spice $(OUT)/hall_bias.spice
	JOBS=$(JOBS) tclsh tests/run.tcl

signoff: all
	signoff run signoff/frontend.toml

# drift of OUT with PMOS top-plate switches and with transmission gates, on
# the schematic of sc_lowpass alone (outside CI, about a minute)
top-switch-study: $(OUT)/sc_lowpass.spice $(OUT)/ota.spice $(OUT)/clockgen.spice
	tclsh benches/top_switch.tcl tt 27 1.8
	tclsh benches/top_switch.tcl ff 125 1.8

clean:
	rm -rf build
