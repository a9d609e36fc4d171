CORNER ?= tt
PYTHON := python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: lock test setup tuning signoff startup drift clean

# Transistor loop at one corner and its lock transient plot
lock: $(VENV)/ready
	$(PYTHON) benches/loop.py --corner $(CORNER) --folder build/loop/$(CORNER)
	$(VENV_PYTHON) scripts/plot_lock.py build/loop/$(CORNER) doc/plots/lock_$(CORNER).png \
		--title "Transistor loop at $(CORNER), schematic (benches/loop.py)"

test: $(VENV)/ready
	$(VENV_PYTHON) -m pytest -q tests

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tuning: $(VENV)/ready
	$(PYTHON) benches/tuning.py --corner $(CORNER)
	$(VENV_PYTHON) scripts/plot_tuning.py --corner $(CORNER)

signoff:
	signoff run signoff/krivo.toml

clean:
	rm -rf build

# Cold start of the oscillator from discharged nodes, 5.12 us at ss, against the secant-settled state
startup:
	$(PYTHON) benches/vco_startup.py --corner ss
	$(PYTHON) benches/vco_startup.py --corner tt

# Frequency drift at a fixed band over temperature and supply, every process corner
drift:
	$(PYTHON) benches/drift.py --jobs 2
