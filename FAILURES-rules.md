# Own rule script: failures

- A Metal1 line 0.301 um wide was not taken as wide (found with a new case, `m1_just_wide_0p301`,
  in `python3 -m pytest -q tests/test_rules.py`). The opening shrank by half of w plus one grid
  step, so a line one step over w vanished with the lines exactly w wide. The opening now shrinks
  by exactly half of w, and a part exactly w wide is still dropped. The same fault hid
  `m4_width_0p391` and `tm2_width_5p001`.
- Case `m1_just_wide_0p21` (two lines 0.305 um wide, 0.21 um apart) expected two M1.e violations
  and the script found one. Both lines are wide, but they share one gap, and the script reports
  one violation a gap. The case now expects one.
