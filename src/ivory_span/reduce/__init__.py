# Reduction engine
