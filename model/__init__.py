"""Sampled loop model of kintrak and the parameters it takes from the block benches."""

from model.params import ModelError

__all__ = ["ModelError"]
