"""Liberty characterisation of the IHP SG13G2 I/O pads."""
