.PHONY: logic

# Logic bench around the model at the three committed corner tables
logic:
	$(PYTHON) -m tq.logicbench --out build/logic
