"""eurus-driver quiescent-current model"""
