# Sizing and design study
