# molrodamp build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac test stab noise im3 power func startup

.PHONY: test scripts signoff typical clean

# run what CI runs
test: scripts signoff

# test the measurement scripts
scripts:
	tclsh tests/run.tcl

# sign off every configuration, then print what is still open
signoff: | build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
		code=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$last (exit $$code)"; status=1 ;; \
		esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# print every bench's figures at the typical corner
typical:
	@for bench in $(BENCHES); do \
		signoff sim signoff/molrodamp.toml $$bench --corner tt --samples 0 || exit 1; \
	done

clean:
	rm -rf build spec

build:
	mkdir -p build
