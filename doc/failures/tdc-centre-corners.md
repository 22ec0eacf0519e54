# TDC centre moves over corners

A fb offset chain of plain inverters put code 8 on zero error at tt, but the chain grows by about 40 % at ss_hot while the LSB grows by 27 %, which by estimate moves the centre by about two LSB there and by one LSB the other way at ff_cold.

The chain now uses one-fin slvt inverters into large rvt gates, whose delay grew by 31 % at ss_hot in a scratch deck, close to the LSB. Bench tdc puts the middle of code 8 at +0.6 ps at tt and -0.5 ps at ss_hot, and a scratch sweep at -1.2 ps at ff_cold. Those figures came from a kit inverter driving fb. With the loop deck's drive (doc/failures/tdc-centre-drive.md) the middle of code 8 lies about one LSB earlier, with fb ahead of ref.
