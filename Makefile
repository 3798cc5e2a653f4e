# rrbuf: rail-to-rail input/output unity-gain buffer on IHP SG13G2

CONFIG := signoff/rrbuf.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test signoff unit pending crossings mismatch plots clean

# step and openloop benches at the typical corner
all:
	$(SIM) step --corner tt
	$(SIM) openloop --corner tt

# every configuration in signoff/, the measurement tests, then what is still open
test: signoff pending unit

signoff:
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

unit:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one-off runs at the range crossings, outside CI; figures land in build/crossings.log
CROSSING_CORNERS := ff_low_hot ss_high_cold ss_bcs_hot ff_wcs_cold
CROSSING_BENCHES := openloop loopgain step istage startup swing
crossings:
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench $$corner"; done; done | \
	    xargs -P 8 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 | head -n 1' \
	    | sort | tee build/crossings.log

# offset with 300 mismatch samples at tt, outside CI
mismatch:
	$(SIM) offset --samples 300 --out build/mismatch

# doc/ugf_vcm.png and doc/step.png from tt runs; needs gnuplot (Debian gnuplot-nox)
plots:
	$(SIM) openloop --corner tt --out build/plots/openloop
	$(SIM) step --corner tt --out build/plots/step
	tclsh doc/plots.tcl build/plots/openloop/spec/openloop/tt build/plots/step/spec/step/tt

clean:
	rm -rf build spec
