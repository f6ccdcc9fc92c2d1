# mk/model.mk: the model's eyes from the driver's step response (included by the Makefile).
#   make model-bench  CORNER=tt: the sign-off's `model` bench (benches/lane.py --model-only): curves,
#                     RTL calibration in Icarus, the driver's step at the found codes, the model's eyes
#   make model        CORNER=tt: the driver's step at the first-cut codes (one ngspice job, ~200 CPU-s)
#                     and the model's eyes
#   make model-plot   the same at tt with the bathtub estimate -> build/plots/bathtub_tt.png
#   make model-test   pytest of the model, the step bench's measurements and RLM
#   MODEL_PRE, MODEL_POST   the FFE setting of the lane-condition eye (the lane's model-chosen pre 1 / post 15)
#   LANE_MV           the lane's smallest eye at CORNER, to print the agreement figure
PYTHON ?= python3
CORNER ?= tt
MODEL_PRE ?= 1
MODEL_POST ?= 15
MODEL_ARGS = --model --pre $(MODEL_PRE) --post $(MODEL_POST) $(if $(LANE_MV),--lane-mv $(LANE_MV))

.PHONY: model model-bench model-plot model-test
model-bench:
	$(PYTHON) benches/lane.py --model-only --corner $(CORNER)

model:
	$(PYTHON) benches/blocks/driver_step.py --corner $(CORNER) $(MODEL_ARGS)

model-plot:
	$(PYTHON) benches/blocks/driver_step.py --corner tt $(MODEL_ARGS) --plot build/plots/bathtub_tt.png

model-test:
	$(PYTHON) -m pytest -q tests/test_model_eye.py tests/test_model_pulse.py tests/test_model_ffe.py \
	  tests/test_model_step.py tests/test_driverdc.py
