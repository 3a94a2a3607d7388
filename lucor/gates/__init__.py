"""The cell-level accuracy gates: what a corner's library may hold.

Every gate, and what it judges, is in this folder:

- `verdict.py`: the gates' names, their items (`GateItem`), the verdict at
  one corner (`Verdict`: which cells are written, which are left out, which
  variation groups are dropped) and the list's left-out rows.
- `run.py`: the run over a corner's characterised cells (`run_gates`), the
  candidate library the gates read, and the library written from the verdict
  (`write_library`).
- `offgrid.py`: off-grid -- OpenSTA's delay and transition through the
  candidate library at 10 seeded points an arc, one seeded point inside
  every grid interval of every table and the named fixed cases, against the
  reference deck family (5 %, 1 ps floor under 20 ps); each output's level.
- `run.py` `training_items`: the fit's own figure -- each timing table as
  written against SPICE at the grid and the fit's training points, within
  the off-grid bound (lucor/characterise/fit.py Fit.t_written).
- `ongrid.py`: on-grid -- the tables at their own grid points against the
  reference deck family (delay 0.5 %, transition 1 %).
- `constraint.py`: each sequential constraint (setup, hold, recovery,
  removal, pulse width) against its direct transient.
- `tie.py`: the tie cells -- each one's output level at DC (10 % of VDD),
  its restoring transition at the max_capacitance written (5 % of
  default_max_transition, 1 ps under 20 ps) and its leakage (5 %; a state
  written at the floor: the reference under the floor too) against the
  reference family's tie-cell decks.
- `shipped.py`: the kit's tables -- the median error against the kit's
  shipped tables where a cell is compared with one.
- `variation.py`: variation -- each ocv_* group's sigma against a fresh
  Monte Carlo of the reference family at points the tables' plan never
  sampled.
"""
