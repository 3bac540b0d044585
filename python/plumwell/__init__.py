"""Plumwell measurement code."""
