"""Records and reports from sign-off runs: the datasheet rows, plots, CPU time and the operating range."""
