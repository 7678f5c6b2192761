"""Measurements and behavioural model of the ribtriwave triangle-wave generator."""
