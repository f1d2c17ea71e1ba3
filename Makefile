PYTHON ?= $(firstword $(wildcard .venv/bin/python) python3)
KITS = sky130
CELLS = $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all check test signoff lock $(addprefix signoff-,$(CELLS))

all:
	for kit in $(KITS); do $(PYTHON) -m hinge_cells.build --kit $$kit || exit 1; done

test: all
	$(PYTHON) -m pytest -q

# two configurations at a time; every one runs, and any failure fails the target
signoff: all
	$(MAKE) -k -j2 $(addprefix signoff-,$(CELLS))

$(addprefix signoff-,$(CELLS)): signoff-%:
	signoff run signoff/$*.toml

check: test
	status=0; $(MAKE) signoff || status=1; echo "pending rows:"; cat signoff/pending; exit $$status

# refresh the locked limits and pending list, by hand and never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .
