"""LOBAR measurement and bench scripts."""
