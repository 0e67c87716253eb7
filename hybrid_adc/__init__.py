"""Model and measurement code of the hybrid incremental-cyclic ADC macro."""
