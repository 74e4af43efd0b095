"""Error and noise model of bitshuntamp, fed by block simulations at one corner."""
