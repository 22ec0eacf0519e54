# Self-test deck voided by a node name

The first `make self-test` stopped both cases in their first start run, about 5 minutes of CPU in. ngspice lists the deck's nodes in its log, and the node that carried the self-test's `count_error` bit put the word "error" on a line, which voids a run. The node is now `count_miss`. The short ideal-source deck that checks the register writes and the verdict now also passes its log through the same check.
