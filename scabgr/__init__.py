"""scabgr measurement library."""
