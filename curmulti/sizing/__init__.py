"""Hand sizing of curmulti."""
