"""Hdl21 generators of relosc's sub-blocks, all sized from relosc.sizing.devices()."""
