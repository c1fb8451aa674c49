.PHONY: model-test
model-test:
	python3 -m pytest -q benches/model/test_model.py
