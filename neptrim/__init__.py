"""Neptrim: analog layout primitives on klayout.db, one rule table per kit."""
__version__ = "0.1.0"
