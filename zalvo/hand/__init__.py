"""Hand analysis that the benches are checked against."""
