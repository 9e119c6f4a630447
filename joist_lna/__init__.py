"""joist-lna: measurement, trim and design scripts for the UWB LNA."""
