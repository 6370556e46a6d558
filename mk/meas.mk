# Measurement module (scripts/kawvo_meas.py) and the benches' post scripts:
# their tests on synthetic signals and on ngspice 45 case files.
# Needs numpy, scipy, matplotlib and pytest
# (python3 -m pip install scipy matplotlib pytest).

.PHONY: test-meas
test-meas:
	python3 -m pytest -q tests/test_meas.py tests/test_posts.py
