# Quadrature clock macro tools
