# TDC operating point fails with fb low

The first TDC decks stopped before the transient began, with gmin and source stepping failing and "timestep too small" at the initial point.

Each sampler drove q only after a decision, so while fb was low every q node had nothing but off devices on it, and its DC voltage was undefined. The benches first started the transient from initial conditions (`uic`, with `.ic v(qN)=0`). The sampler now holds q in a set/reset latch (doc/failures/tdc-sampler-hold.md), so every node has a driven DC path, and the TDC decks find their operating point with fb low.
