# fr_trng constraints

# The block has no clock. The ring and the pipeline are self-timed.
current_design fr_trng
