"""Phase-domain model of the Sievephase loop"""
