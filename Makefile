VENV = .venv
PYTHON = $(VENV)/bin/python
KITS = sky130 sg13g2
CONFIGS = $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all cells check test signoff crosscheck layoutcheck lock $(addprefix signoff-,$(CONFIGS))

all: $(VENV)/installed
	for kit in $(KITS); do $(PYTHON) -m hinge_cells.build --kit $$kit || exit 1; done

# the test cells alone, for faults in a primitive that the blocks' routing would refuse
cells: $(VENV)/installed
	for kit in $(KITS); do $(PYTHON) -m hinge_cells.build --kit $$kit --cells || exit 1; done

# the pinned packages of pyproject.toml, the project editable with its test extra
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

test: all
	$(PYTHON) -m pytest -q

# two configurations at a time, the peak detectors first, and every one runs even when another fails
LONGEST_FIRST = peakdet_sky130 peakdet_sg13g2

signoff: all
	$(MAKE) -k -j2 $(addprefix signoff-,$(filter $(LONGEST_FIRST),$(CONFIGS)) $(filter-out $(LONGEST_FIRST),$(CONFIGS)))

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	signoff run signoff/$*.toml

# the pair's Monte Carlo sigma against each kit's matching coefficients and the peak bench at tt against
# the ideal-switch bench, every kit even when one fails
crosscheck: $(VENV)/installed
	status=0; \
	for kit in $(KITS); do \
		$(PYTHON) -m hinge_cells.pelgrom build/signoff/hinge_$$kit/report.json --extracted --kit $$kit || status=1; \
	done; \
	for kit in $(KITS); do \
		$(PYTHON) -m hinge_cells.peakcheck build/signoff/peakdet_$$kit/spec/peak/tt/run.log \
			--limits signoff/peakdet_$$kit.limits.toml --pending signoff/pending || status=1; \
	done; \
	exit $$status

# centroids, dummies and guard rings of every built cell with a match file, on every kit
layoutcheck: $(VENV)/installed
	status=0; \
	for kit in $(KITS); do \
		for match in build/$$kit/gds/*.match.json; do \
			$(PYTHON) -m hinge_cells.layoutcheck $${match%.match.json}.gds $$match || status=1; \
		done; \
	done; \
	exit $$status

check: all
	status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) layoutcheck || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) crosscheck || status=1; \
	echo "pending rows:"; cat signoff/pending; \
	exit $$status

# refresh the locked limits by hand, never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .
