"""rind-flash measurements: spectra, per-cycle charge, correlation and code errors."""
