# The offset bench's search never paused

The first offset runs printed every amplifier at the edge of the search range, and RST_N was never
released.

Cause: the deck paused the transient with `stop when time = 8n`. With XSPICE devices in the circuit
the time points do not land on that instant, so the condition never held and the whole transient
ran in one go, with no source changed.

Fix: `stop when time > T`, deleted after each pause. The pause then comes at the first time point
after T, 0.5 ns after a falling edge, where nothing moves.
