# yardsizer build

CASE ?= reference
JOBS ?= 2
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT = build/$(CASE)
TOOL = lib/yardsizer/*.tcl yardsizer

.PHONY: all gmid size netlist layout check-guard test signoff clean

all: netlist layout check-guard

gmid: build/gmid/done

build/gmid/done: lib/yardsizer/gmid.tcl lib/yardsizer/kit.tcl cases/$(CASE).tcl
	./yardsizer gmid --case $(CASE) --jobs $(JOBS)
	touch $@

size: $(OUT)/sizes.json

$(OUT)/sizes.json: build/gmid/done cases/$(CASE).tcl $(TOOL)
	./yardsizer size $(CASE)

netlist: $(OUT)/ota.spice

$(OUT)/ota.spice $(OUT)/ota.params.tcl $(OUT)/integrator.param: $(OUT)/sizes.json spice/ota.spice
	./yardsizer emit $(CASE)

layout: $(OUT)/ota.gds

$(OUT)/ota.gds: $(OUT)/ota.params.tcl layout/*.tcl
	PARAMS=$(OUT)/ota.params.tcl OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null
	test -s $@

check-guard: $(OUT)/ota.gds
	layout/check_guard $(OUT)/ota.mag --cell ota --devices 'pair_*' --net VSS --alone
	layout/check_guard $(OUT)/ota.mag --cell ota --devices '*' --net VSS

test: build/gmid/done $(OUT)/ota.spice
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/frontend.toml

clean:
	rm -rf build
