# Synthetic runs for the datasheet plots

The folders `run/` and `riso_removed/` are laid out as runs of `signoff sim` at tt and ss_hot, but every number
in them is synthetic and none comes from a simulation. They are written by `make_cases.py` in this folder
(`python3 tests/cases/datasheet/make_cases.py`), and `tests/test_datasheet.py` draws every plot from them.

- The S-parameters are a single-tuned S21 at 2.45 GHz with a small S12, so K stays above 1.
- Each odd-mode plane is a series RL network against a series RC core, with a lower core resistance at the
  drains in `riso_removed/`.
- The large-signal curve is a Rapp curve (smoothness 2) of the corner's gain and saturated power,
  in 0.25 dB steps of drive. The transistor points lie on it, 0.15 dB low at ss_hot.
- The enable tables (`run/spec/enable/CORNER/enable.txt`, written by `make_enable_case.py`) turn copy a off at
  0.2 us and both copies on at 1.3 us, each supply current and output settling exponentially, with a small hump
  on copy b's VDDPA current.
