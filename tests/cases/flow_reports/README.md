# Flow report cases

These files are cut down from the logs and reports of one run of `make flow`
and then edited, so that each reader of `flow/run_flow.py` meets a known
answer. The fast corner's hold slack (-0.0184 ns), the slew and fanout counts
and the three antenna nets are edited values that the real run did not give,
so that the readers meet counts above zero and a hold slack whose sign
differs between the corners. The
routing and KLayout cases hold two violations each for the same reason.
