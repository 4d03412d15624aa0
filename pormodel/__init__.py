"""perrail_reset's model: release threshold, brown-out level and jitter.

pormodel.model holds the equations, pormodel.characterise the block
simulations that give their parameters at a corner, pormodel.bench the
sign-off's command bench `model`, pormodel.sweeps `make model-sweeps`.
"""
