export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all test run short

all: test run

test:
	python3 -m unittest test_figures test_probe

run:
	python3 run.py --require final

short:
	python3 run.py first_cut_half first_cut final --require final
