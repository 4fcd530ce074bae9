"""Phase-domain model of the MDLL"""
