"""DUNPAC model and record tools."""
