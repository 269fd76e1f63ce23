# CI: model bench calling a removed pump bench function

## Seen

The whole CI of commit 581ab68 (clean clone beside the shared folder, empty HOME, /work/ci_m) ended its specification check in ERROR with 54 of 67 items passed. The model bench exited at every corner after 2.64 core-minutes with "module 'pump' has no attribute 'header_for'", so jitter, bandwidth, peaking, cold start, relock, control lag and gain and the power-up rows had no value, and neither had the nine record goals that the model bench prints. Every other failing row was on the pending list (vco_kvco, pfd_late_faults, realign_residual). The gate bench printed 48.67 / 48.34 / 47.46 % at tt / ss / ff in that run.

## Cause

The crossings change (commit 7bf7587) moved the pump bench's temperature and supply overrides into whirl.corners.setup() and removed pump.header_for. The model bench's drift run, which moves the corner header 10 K to read the VCO's drift, still called it. make test passed, since no unit test reaches that call, and the CI run of fe750c3 predates the change. The project's CI of 8257f40 failed after 3551 s with exit 1; its report was not read whole, and this is the most likely cause, since that commit carries the same call.

## Fix

whirl.corners.moved_header copies a header, signoff's or a hand run's, with its .temp line moved, and fails where the header has none. The model bench's drift run uses it. tests/test_module_references.py parses every bench, model, logic and flow module and fails on any name taken from another project module that the module does not define; on the old model bench it names pump.header_for.
