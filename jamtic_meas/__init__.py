"""Measurement code for the Jamtic benches: delay extraction, INL and bench post-processing."""
