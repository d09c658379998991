PYTHON_EXE ?= /opt/eda/bin/python3
CARGO ?= cargo
DESCRIPTION ?= designs/column.toml
LIBRARY ?= designs/library.toml
TILE ?= designs/tile.toml
GENERATOR = target/release/revealspot

.PHONY: all build generator model test ring-check ring-test window-check window-test fit-test ladder-test track2d-test study-test model-test lef-check lef-test signoff check clean

all: build

generator:
	$(CARGO) build --release --locked

model: build/pixel.osdi

build/pixel.osdi: models/pixel.va
	mkdir -p build
	openvaf models/pixel.va -o build/pixel.osdi

# the views need no OpenVAF; the model is built for the column's sign-off, which simulates it
build: generator
	$(GENERATOR) build $(DESCRIPTION) --out build
	$(GENERATOR) build $(LIBRARY) --out build
	$(GENERATOR) build $(TILE) --out build

test: generator
	$(CARGO) test --release --locked

ring-check: build
	$(PYTHON_EXE) checks/ring_check.py build/gds/pixel.gds pixel
	$(PYTHON_EXE) checks/ring_check.py build/gds/column.gds column

ring-test: generator
	PYTHON_EXE=$(PYTHON_EXE) python3 tests/ring_check_test.py

# the tile's receptors keep the column's light area
RECEPTOR_ARRAYS = array_4x4_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635 array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635

window-check: build
	$(PYTHON_EXE) checks/window_check.py build/gds/pixel.gds pixel $(DESCRIPTION)
	$(PYTHON_EXE) checks/window_check.py build/gds/column.gds column $(DESCRIPTION)
	for cell in $(RECEPTOR_ARRAYS); do $(PYTHON_EXE) checks/window_check.py build/gds/$$cell.gds $$cell $(DESCRIPTION) || exit 1; done
	$(PYTHON_EXE) checks/window_check.py build/gds/tile.gds tile $(DESCRIPTION)

window-test: generator
	PYTHON_EXE=$(PYTHON_EXE) python3 tests/window_check_test.py

fit-test:
	python3 tests/track_fit_test.py

ladder-test:
	python3 tests/ladder_fit_test.py

track2d-test:
	python3 tests/track2d_test.py

model-test:
	python3 tests/model_error_test.py

# the measures of the studies and characterisation runs outside CI, and of the datasheet's table
study-test:
	$(PYTHON_EXE) tests/area_measure_test.py
	$(PYTHON_EXE) tests/breakdown_test.py
	python3 tests/characterisation_test.py
	python3 tests/characteristics_test.py
	$(PYTHON_EXE) studies/lef_routing/route_column_test.py

# the check takes the kit's technology LEF under PDK_ROOT unless TECH_LEF names another
lef-check: build
	$(PYTHON_EXE) checks/lef_check.py $(if $(TECH_LEF),--tech $(TECH_LEF)) --gds build/gds build/lef/*.lef lef/*.lef

lef-test: generator
	PYTHON_EXE=$(PYTHON_EXE) python3 tests/lef_check_test.py

# every run goes ahead whatever the others say, and any failing fails the target; the tile's run
# prints its passed rows too
signoff: build model
	status=0; \
	signoff run signoff/library.toml || status=1; \
	signoff run signoff/column.toml || status=1; \
	signoff run signoff/tile.toml -v || status=1; \
	exit $$status

check: test ring-check ring-test window-check window-test fit-test ladder-test track2d-test study-test model-test lef-check lef-test signoff

clean:
	rm -rf build
