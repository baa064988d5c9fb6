# Sizing of circuits
