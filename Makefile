CORNER ?= tt
# Small matrices in the loop model run slower on many BLAS threads, and every core already has a run
export OPENBLAS_NUM_THREADS := 1
PYTHON := python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: lock test setup tuning signoff startup drift clean loop-full loop-signs logic-sweeps noise noise-plot vco-noise-plot gds layout layout-plot crossings flow

# Transistor loop at one corner and its lock transient plot. The bench's stage lines are followed from
# its log while signoff runs it. The plot is drawn from any run that wrote its records, and the exit
# status is signoff's, so a missed row still fails the target.
LOOP_RUN = build/loop/$(CORNER)/spec/loop/$(CORNER)
lock: $(VENV)/ready layout
	signoff sim signoff/krivo.toml loop --corner $(CORNER) --samples 0 --out build/loop/$(CORNER) \
		> build/loop-$(CORNER).log 2>&1 & run=$$!; \
	tail --pid=$$run -n +1 -F $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^loop: ' & \
	wait $$run; status=$$?; cat build/loop-$(CORNER).log; \
	if [ -f $(LOOP_RUN)/phase_error.csv ]; then \
		$(VENV_PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_$(CORNER).png \
			--title "Transistor loop at $(CORNER), extracted core and bank (benches/loop.py)" || exit 1; \
	fi; \
	exit $$status

test: $(VENV)/ready
	$(VENV_PYTHON) -m pytest -q tests

setup: $(VENV)/ready

# The benches run under $(PYTHON) itself, so SciPy goes there as well as into the venv.
$(VENV)/ready: requirements.txt
	$(PYTHON) -c "import scipy" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check \
		"$$(grep '^scipy' requirements.txt)"
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tuning: $(VENV)/ready layout
	signoff sim signoff/krivo.toml tuning --corner $(CORNER) --samples 0 --out build/tuning/$(CORNER)
	$(VENV_PYTHON) scripts/plot_tuning.py --corner $(CORNER) --csv build/tuning/$(CORNER)/spec/tuning/$(CORNER)/tuning.csv

# The whole IP as CI runs it, as many bench runs at once as the machine has cores (signoff/krivo.toml,
# SCHEDULE), then the drawn core and bank
signoff: layout
	signoff run -j $$(nproc) signoff/krivo.toml
	signoff run signoff/krivo_vco.toml

# Drawn core and bank, written as GDS under build/gds; the klayout module comes with the EDA Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds:
	mkdir -p build/gds
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/vco_core.py build/gds/vco_core.gds
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/cap_bank.py build/gds/cap_bank.gds

# Extracted netlists with each device's fingers merged again and named as in the schematic, which the
# benches simulate
layout: gds
	signoff extract layout/magic.toml vco_core cap_bank --to build/extracted
	for cell in vco_core cap_bank; do \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice \
			--names circuits/$$cell.sp $$cell || exit 1; \
	done

# The drawn core and bank in the kit's layer colours
layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/vco_core.gds build/gds/cap_bank.gds --out doc/plots/layout.png

clean:
	rm -rf build

# Cold start of the oscillator from discharged nodes, 5.12 us at ss, against the secant-settled state
startup:
	$(PYTHON) benches/vco_startup.py --corner ss_cold
	$(PYTHON) benches/vco_startup.py --corner ss
	$(PYTHON) benches/vco_startup.py --corner tt

# Frequency drift at a fixed band over temperature and supply, every process corner
drift:
	$(PYTHON) benches/drift.py --jobs 2

# Whole transistor loop at ss and ff, recorded outside CI
loop-full:
	$(PYTHON) benches/loop.py --corner ss --full --folder build/loop/ss_full
	$(PYTHON) benches/loop.py --corner ff --full --folder build/loop/ff_full

# Both step signs at every corner: the whole loop at tt, the split runs at ss and ff
loop-signs:
	for corner in tt ss ff; do for sign in 1 -1; do \
		$(PYTHON) benches/loop.py --corner $$corner --sign $$sign --folder build/loop/$${corner}_sign$$sign || exit 1; \
	done; done

# Logic sweeps at typical: the reference from 170 to 240 MHz in 2 MHz steps, and the band grid
# shifted across one step in eight increments
logic-sweeps:
	$(PYTHON) benches/logic.py --corner tt --folder build/logic/sweep_reference --sweep reference
	$(PYTHON) benches/logic.py --corner tt --folder build/logic/sweep_grid --sweep grid \
		--rows build/logic/sweep_reference/tuning/tuning.csv

# The logic through the kit's stock OpenROAD flow, outside signoff (build/flow)
flow:
	$(PYTHON) benches/flow.py --folder build/flow

# Each block's shortest bench on the schematic at slow and cold, fast and hot at the low supply, and
# passives against devices; the table goes to build/crossings/crossings.csv
crossings:
	$(PYTHON) scripts/crossings.py --jobs 6

# Oscillator phase noise and the loop's noise sources at one corner
noise:
	$(PYTHON) benches/vco_noise.py --corner $(CORNER)
	$(PYTHON) benches/loop_noise.py --corner $(CORNER)

# Oscillator phase noise by source group at one corner, extracted core and bank
VCO_NOISE_RUN = build/vco_noise/$(CORNER)/spec/vco_noise/$(CORNER)
vco-noise-plot: $(VENV)/ready layout
	signoff sim signoff/krivo.toml vco_noise --corner $(CORNER) --samples 0 --out build/vco_noise/$(CORNER)
	$(VENV_PYTHON) scripts/plot_noise.py $(VCO_NOISE_RUN) doc/plots/vco_noise_$(CORNER).png \
		--title "Oscillator phase noise by source at $(CORNER), estimate (benches/vco_noise.py, extracted core and bank)"

# Output phase noise by source at one corner, from a model bench run
noise-plot: $(VENV)/ready
	$(PYTHON) benches/model.py --corner $(CORNER)
	$(VENV_PYTHON) scripts/plot_noise.py build/model/$(CORNER) doc/plots/phase_noise_$(CORNER).png \
		--title "Output phase noise by source at $(CORNER), estimate (benches/model.py, schematic)"
