"""Mudlin: loop design, measurements and trim for the current-sense modulator."""
