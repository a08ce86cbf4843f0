"""IsoLevelStore measurements, whole-circuit benches and error model."""
