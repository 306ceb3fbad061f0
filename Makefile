# Shwing: two set-up-to-result commands (see README.md).
#   make build   build every cell from source into build/ and sign it off (the main job)
#   make test    run the tests (what CI runs)
#   make views   write every view of every cell into build/views/ without sign-off (SPEC 7.6)
PY ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 4 ? 4 : n )))
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: setup build test views unmet clean
setup: .venv/bin/python
.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet -r requirements.txt
	touch $@

build: setup
	$(PY) -m shwing build

views: setup
	$(PY) -m shwing views

test: setup
	$(PY) -m pytest -n $(JOBS) --dist loadfile --durations=20

unmet:
	@cat UNMET.md

clean:
	rm -rf build
