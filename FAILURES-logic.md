# Failures of branch logic

No design failure was met. The controller gave no unknown output in any reset case, and the logic
bench caught the polarity fault on its first run.

One hazard of the test itself was found:

- A step counter without reset left every output known, because Icarus takes an unknown `if` as
  false, so the search simply never ended and the count of unknown outputs stayed at 0. We made the
  test stop with an error when a search does not end within 20 cycles and no unknown was counted,
  and kept that bug as a case in tests/test_reset.py.
