"""Release and brown-out model."""
