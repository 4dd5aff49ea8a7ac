PYTHON ?= python3
CONFIG := signoff/hip_mirror.toml
TONE_OUT := build/tone
TONE_LONG_OUT := build/tone_long

.PHONY: setup tone tone-long test signoff layout clean

# SET-UP
setup:
	@for tool in ngspice signoff $(PYTHON); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB: THE MODULATOR AT TYPICAL, WITH ITS SPECTRUM
# signoff sim exits 1 on a missed row too, so tone_report decides whether the run itself failed.
tone: setup layout
	@rm -rf $(TONE_OUT)
	@signoff sim $(CONFIG) loop_tone --corner tt --out $(TONE_OUT); \
	  $(PYTHON) scripts/tone_report.py $(TONE_OUT) loop_tone doc/spectrum_tt.png --status $$?

# 2^14-PERIOD RECORD ON TRANSISTORS, TOO LONG FOR CI
tone-long: setup layout
	@rm -rf $(TONE_LONG_OUT)
	@signoff sim $(CONFIG) loop_tone_long --corner tt --out $(TONE_LONG_OUT); \
	  $(PYTHON) scripts/tone_report.py $(TONE_LONG_OUT) loop_tone_long doc/spectrum_tt_long.png --status $$?

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, EVERY CONFIGURATION
signoff: setup layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# DRAWN BLOCKS
# Magic exits 0 after a script error, so the GDS is removed first and must be there after.
layout:
	rm -f build/layout/integrator1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl </dev/null
	test -s build/layout/integrator1.gds

clean:
	rm -rf build
