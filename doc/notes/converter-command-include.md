# The README's converter command and a relative include

`make converter` on a fresh clone with an empty HOME stopped after 1,586 s with exit code 2. The model's
front-end deck includes its own copy of the top, written into the run folder, and named it by the run
folder's path as given, build/converter/tt/model/front_end/front_top.sp, a path relative to the project. ngspice
runs inside the run folder, so the include was not found. signoff hands every bench an absolute run folder,
so the sign-off run never met it. The front-end run failed in its first second, but the error surfaced only
when the converter runs beside it had finished.

Fix: the copy is named by its absolute path. tests/test_model.py writes it from a relative run folder and
checks the include. The error still surfaces only after the converter runs beside the model's block benches
have finished; stopping those runs at once is not built.
