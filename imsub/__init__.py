"""Imsub layout QA kit."""

__version__ = "0.1.0"
