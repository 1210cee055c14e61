# Flow failures

The controller met the five flow rows in its first routed run. The failures below were met in the timing script that reads the routed design.

- Three unannotated drivers at both corners. The tree's dummy loads (clkload0 to clkload2) have an output pin on no net, so the SPEF has nothing for them and report_parasitic_annotation counts them. Fix: only drivers of a net count, and each is named in the log.
- An annotation count of zero that meant nothing. `sta::with_output_to_variable` ran the report outside the capture, so the listing was empty and every driver passed. Fix: the listing is captured with `sta::redirect_string_begin` and `redirect_string_end`, and the script fails unless it lists as many drivers as its "Found N" line says.
- A pin on no net still passed as connected, because `get_nets -quiet -of_objects` returns the string NULL there, not an empty list. Fix: NULL is tested as well.
