"""Imsub characteriser."""
