"""Grulatch: design and measurement code for the clocked threshold-detector channel."""
