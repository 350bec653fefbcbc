"""Measurements and make-argument checks for the divide-by-two ILFD benches."""
