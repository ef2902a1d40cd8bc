"""Keastep measurements."""
