"""Checks that read only the built views and the committed constraints files."""
