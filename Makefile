# Ditmo: the two commands of the README.
#   make run    the whole transistor loop at the typical corner, and its table of results
#   make test   everything CI runs: measurement tests, logic tests, the behavioural loop, and
#               `signoff run signoff/ditmo.toml` whole (only SIGNOFF PASS is signed off)
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: run test setup tools measure-tests logic-tests loop-bhv signoff plots clean \
        model-corners release

run: setup tools
	$(PYTHON) benches/loop.py --corner tt --table

test: setup tools measure-tests logic-tests loop-bhv signoff

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The tools the project needs and does not install from a registry: on the machine's PATH.
tools:
	@for t in ngspice iverilog signoff make; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (the project needs it)"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

measure-tests:
	$(PYTHON) -m pytest -q -rx -p no:cacheprovider tests

logic-tests:
	$(PYTHON) tb/run.py

loop-bhv:
	$(PYTHON) benches/loop_bhv.py

signoff:
	signoff run signoff/ditmo.toml

# Longer runs outside the sign-off, their results recorded on signoff/pending:
#   model-corners  the model bench at tt and ff (the stretch rows)
#   release        the release run of sign-off
model-corners: setup tools
	$(PYTHON) benches/model_bench.py --corner tt
	$(PYTHON) benches/model_bench.py --corner ff

release: setup tools
	signoff run signoff/ditmo.toml --release

plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
