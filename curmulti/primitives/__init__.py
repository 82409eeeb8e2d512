"""Layout primitives of curmulti."""
