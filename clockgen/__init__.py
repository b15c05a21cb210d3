"""clockgen measurement and bench helpers."""
