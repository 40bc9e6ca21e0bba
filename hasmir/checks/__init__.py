"""Checks that read a finished layout back."""
