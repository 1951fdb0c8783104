"""Letherm's Python model: the converter's equations (see charge_balance)."""
