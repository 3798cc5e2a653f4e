# rrbuf: rail-to-rail input/output unity-gain buffer on IHP SG13G2

CONFIG := signoff/rrbuf.toml
SIM := signoff sim $(CONFIG)

.PHONY: all layout test signoff unit symbol model model-parameters pending crossings lp-corners compare-tt nqs mismatch plots cpu clean

# step and openloop benches at the typical corner, on the drawn input stage
all: layout
	$(SIM) step --corner tt
	$(SIM) openloop --corner tt

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Every drawn block, then the top cell that places them. Magic exits 0 after a script
# error, so each GDS itself is checked. Magic writes no EXTBlock on rppd, which the
# GDS gets from layout/extblock.py.
BLOCKS := $(sort $(filter-out rrbuf,$(patsubst layout/%.tcl,%,$(wildcard layout/rrbuf_*.tcl))))
LAYOUT_CELLS := $(BLOCKS) $(if $(wildcard layout/rrbuf.tcl),rrbuf)

# A failed drawing names its cell and the script's own error first, then the log's end
define draw_failed
echo "layout: $(2) for $(1)" >&2; grep -m1 -A3 "^Error parsing" build/layout_$(1).log >&2; tail -n 20 build/layout_$(1).log; exit 1
endef

define draw
	rm -f build/gds/$(1).gds
	$(MAGIC) layout/$(1).tcl > build/layout_$(1).log 2>&1 || { $(call draw_failed,$(1),magic exited with $$?); }
	@test -s build/gds/$(1).gds || { $(call draw_failed,$(1),no GDS written); }
	$(if $(wildcard layout/extblock.py),$(PYTHON_EXE) layout/extblock.py build/gds/$(1).gds)

endef

layout:
	mkdir -p build
	$(foreach cell,$(LAYOUT_CELLS),$(call draw,$(cell)))

# What is still open, then every configuration in signoff/ and the model's testbench with the
# tests, side by side; each job's output is printed as it ends
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test:
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory -j3 --output-sync=target signoff unit

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: layout
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

unit: model
	tclsh tests/all.tcl

# rrbuf.sym in a one-instance schematic, netlisted by xschem into build/xschem/ and
# checked against the .subckt line of spice/rrbuf.spice
symbol:
	tclsh xschem/netlist.tcl build/xschem

# the model's self-checking testbench in Icarus, and Verilator's lint
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/rrbuf_tb model/rrbuf.sv model/rrbuf_tb.sv
	vvp -n build/model/rrbuf_tb
	verilator --lint-only -Wall --timing model/rrbuf.sv

# Parameter files for chip simulations, one per corner and mode, from the model bench. A missed
# row (model_kick) does not stop the loop, but a run that wrote no parameter file does.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-parameters: layout
	@mkdir -p build/model; set -e; for corner in $(CORNERS); do \
	    $(SIM) model --corner $$corner --out build/model/$$corner > build/model/$$corner.log || true; \
	    head -n 1 build/model/$$corner.log; \
	    cp build/model/$$corner/spec/model/$$corner/rrbuf.par build/model/rrbuf_$$corner.par; \
	    $(SIM) model --corner $$corner --at lp=1 --out build/model/$${corner}_lp > build/model/$${corner}_lp.log || true; \
	    head -n 1 build/model/$${corner}_lp.log; \
	    cp build/model/$${corner}_lp/spec/model/$${corner}_lp_1*/rrbuf_lp.par build/model/rrbuf_$${corner}_lp.par; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one-off runs at the range crossings, outside CI; figures land in build/crossings.log
CROSSING_CORNERS := ff_low_hot ss_high_cold ss_bcs_hot ff_wcs_cold
CROSSING_BENCHES := openloop loopgain step istage startup swing
crossings: layout
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench $$corner"; done; done | \
	    xargs -P 8 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 | head -n 1' \
	    | sort | tee build/crossings.log

# every bench of the buffer at tt on the schematics and on the drawn blocks' extractions,
# both modes where a bench has LP rows, outside CI; figures land in build/compare_tt.log
COMPARE_BENCHES := openloop loopgain loopgain_shared step swing offset supply noise istage \
	startup leakage handover modes model
COMPARE_LP := openloop loopgain step swing supply startup offset
compare-tt: layout
	@mkdir -p build
	@for view in schematic extracted; do \
	    for bench in $(COMPARE_BENCHES); do echo "$$view $$bench"; done; \
	    for bench in $(COMPARE_LP); do echo "$$view $$bench --at lp=1"; done; done | \
	    xargs -P 8 -L 1 sh -c 'signoff sim $(CONFIG) $$1 --corner tt $$2 $$3 \
	        $$(test $$0 = schematic && echo --schematic) --out build/compare_tt/$$0_$$1$$3 \
	        | sed -n "1,2s/^/$$0 /p"' | sort | tee build/compare_tt.log

# loop gain at ff_cold with the kit's NQS card on every input pair device, outside CI;
# figures land in build/nqs.log
nqs: layout
	@mkdir -p build
	@signoff sim benches/nqs.toml nqs --corner ff_cold --out build/nqs > build/nqs.log 2>&1; \
	    status=$$?; cat build/nqs.log; exit $$status

# the LP rows that CI runs only where they bind (openloop, loopgain, startup and the mode
# change), at all five corners, outside CI; figures land in build/lp_corners.log
lp-corners: layout
	@mkdir -p build
	@for corner in $(CORNERS); do for bench in openloop loopgain startup model; do \
	    echo "$$bench $$corner --at lp=1"; done; echo "modes $$corner"; done | \
	    xargs -P 8 -L 1 sh -c 'signoff sim $(CONFIG) $$0 --corner $$1 $$2 $$3 --out build/lp_corners/$$0_$$1 | head -n 2' \
	    | sort | tee build/lp_corners.log

# offset with 300 mismatch samples at tt, outside CI
mismatch: layout
	$(SIM) offset --samples 300 --out build/mismatch

# the datasheet's curves: doc/layout.png and doc/rrbuf_layout.png from the GDS, the others from the bench folders of the
# last `signoff run signoff/rrbuf.toml` (RUN) and one schematic openloop run at tt; needs gnuplot
RUN := build/signoff/rrbuf/spec
plots: layout
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is missing (Debian package gnuplot-nox)" >&2; exit 1; }
	tclsh doc/layout.tcl build/gds/rrbuf_input.gds doc/layout.png "rrbuf_input, drawn core from its GDS"
	tclsh doc/layout.tcl build/gds/rrbuf.gds doc/rrbuf_layout.png "rrbuf top cell, from its GDS"
	$(SIM) openloop --corner tt --schematic --out build/plots/openloop_schematic
	tclsh doc/plots.tcl $(RUN) build/plots/openloop_schematic/spec/openloop/tt

# CPU minutes per configuration and bench of the last `make test`, from its run folders
cpu:
	@tclsh doc/cpu.tcl $(CONFIGS:signoff/%.toml=build/signoff/%)

clean:
	rm -rf build spec
