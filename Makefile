CORNER ?= tt
PYTHON := python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: lock test setup tuning signoff startup clean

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
	$(VENV_PYTHON) scripts/plot_tuning.py build/tuning/$(CORNER) doc/plots/tuning_$(CORNER).png

signoff:
	signoff run signoff/krivo.toml

clean:
	rm -rf build
