# fr_trng constraints

# The block has no clock. The ring and the pipeline are self-timed, and the fr_
# cells have no Liberty yet.
current_design fr_trng
