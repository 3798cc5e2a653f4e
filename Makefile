# rrbuf: rail-to-rail input/output unity-gain buffer on IHP SG13G2

CONFIG := signoff/rrbuf.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test signoff unit pending crossings clean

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

clean:
	rm -rf build spec
