"""Layout checks of curmulti."""
