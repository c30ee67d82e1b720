"""Circuits drawn from the description: the bitcell and the bank's blocks."""
