# Converter parts
