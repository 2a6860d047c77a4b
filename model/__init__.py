# HELDA read model
