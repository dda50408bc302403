"""Towerwordram design scripts: measurements, netlisting and layout."""
