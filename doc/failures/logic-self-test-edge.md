# Self-test count that moved with the phase error

The first self-test counted the rising edges of div8. In lock those edges sit on the ref edges that open and close the count window, so the gate's synchroniser took or missed the edge at each end with the sign of the phase error, and a count of 512 could read 511 or 513. In the logic bench's case with two spurious div8 pulses in the window, the tt plant at 250 MHz counted 513 and the self-test passed. The self-test now counts the falling edges of div8, which lie a quarter of a reference period from the ref edges in lock. The bench's six plant and reference pairs then count 512 without the pulses and 514 with them.
