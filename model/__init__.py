"""Model of errors and noise of the Banvern converter."""
