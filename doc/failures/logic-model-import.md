# Logic cases imported the model bench instead of the model

Run from benches/logic.py, the cocotb cases failed to import the loop model, because the bench's own folder was on Python's path and `model` resolved to benches/model.py, which in turn imports the model. The cases now put the project root first on the path, so `model` is the model package.
