"""The characteriser of the extracted cells. extracted holds what the combinational and the clocked
characterisers share, and run takes a whole library through them."""
