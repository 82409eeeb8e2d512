"""curmulti: a programmable capacitance multiplier on SKY130."""
